// Production tester's test-mode procedure around the controller, for the sequence transient.
`timescale 1ns/1ps

module testmode_sequence #(
    parameter int READ_NS        = 2000,  // one reading, 20 tone periods
    parameter int TONE_WAIT_NS   = 3000,  // after the tone is switched on or off
    parameter int TONE_NS        = 100,
    parameter int SETTLE_OVERRIDE = 0     // 0 keeps the controller's own count
) (
    input  logic clk,
    output logic test_en,
    output logic det_sel,
    output logic ready,
    output logic tone_on,
    output logic reading
);

    logic rst_n;
    logic test_req;
    logic read_out;

    // CONTROLLER
    // A long count, set only to measure how the detector settles, replaces the product's.
    if (SETTLE_OVERRIDE == 0) begin : product
        vg_testctl controller (
            .clk      (clk),
            .rst_n    (rst_n),
            .test_req (test_req),
            .read_out (read_out),
            .test_en  (test_en),
            .det_sel  (det_sel),
            .ready    (ready)
        );
    end else begin : long_count
        vg_testctl #(.SETTLE_CYCLES(SETTLE_OVERRIDE)) controller (
            .clk      (clk),
            .rst_n    (rst_n),
            .test_req (test_req),
            .read_out (read_out),
            .test_en  (test_en),
            .det_sel  (det_sel),
            .ready    (ready)
        );
    end

    // ONE READING
    task automatic read_meter();
        reading = 1'b1;
        #(READ_NS);
        reading = 1'b0;
    endtask

    // TONE SWITCH
    // The generator's burst starts and stops at a zero crossing of the tone.
    task automatic switch_tone(input logic on);
        #(TONE_NS - ($time % TONE_NS));
        tone_on = on;
        #(TONE_WAIT_NS);
    endtask

    // PROCEDURE
    // Requests are placed off the clock grid, since the tester is not synchronous to clk.
    initial begin
        rst_n    = 1'b0;
        test_req = 1'b0;
        read_out = 1'b0;
        tone_on  = 1'b0;
        reading  = 1'b0;
        #(103.3) rst_n = 1'b1;

        #(897.1) test_req = 1'b1;
        wait (ready);
        read_meter();

        switch_tone(1'b1);
        read_meter();

        read_out = 1'b1;
        wait (!ready);
        wait (ready);
        read_meter();

        switch_tone(1'b0);
        read_meter();
    end

endmodule
