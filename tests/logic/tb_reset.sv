`timescale 1ns / 1ps

// Unknown outputs of vg_testctl after reset, at power-up and in mid-run.
module tb_reset;

    localparam int RESETS = 300;

    logic clk = 1'b0;
    logic test_req = 1'b0;
    logic read_out = 1'b0;
    int   seed = 21;
    int   unknown_outputs = 0;
    int   samples = 0;

    always #10 clk = !clk;  // 50 MHz, first rising edge at 10 ns

    // POWER-UP CASES
    // Every flop starts unknown. The cold copy has rst_n low from time zero,
    // so its first clock edge takes the reset. The early copy sees rst_n fall
    // before any clock edge, and the late copy only after eight cycles of
    // requests, with a short count so that mid-run resets also land while
    // ready is high.
    logic rst_cold_n = 1'b0;
    logic rst_early_n = 1'b1;
    logic rst_late_n = 1'b1;
    logic [2:0] test_en, det_sel, ready;
    logic [2:0] armed = '0;

    vg_testctl cold (
        .clk, .rst_n(rst_cold_n), .test_req, .read_out,
        .test_en(test_en[0]), .det_sel(det_sel[0]), .ready(ready[0])
    );

    vg_testctl early (
        .clk, .rst_n(rst_early_n), .test_req, .read_out,
        .test_en(test_en[1]), .det_sel(det_sel[1]), .ready(ready[1])
    );

    vg_testctl #(.SETTLE_CYCLES(8)) late (
        .clk, .rst_n(rst_late_n), .test_req, .read_out,
        .test_en(test_en[2]), .det_sel(det_sel[2]), .ready(ready[2])
    );

    // SAMPLING
    // A copy is watched from its first reset on, once a cycle, between edges.
    always @(posedge clk) begin
        if (!rst_cold_n) armed[0] <= 1'b1;
        if (!rst_early_n) armed[1] <= 1'b1;
        if (!rst_late_n) armed[2] <= 1'b1;
    end

    // The pins are gathered in one variable first, because Icarus 13 returns
    // 1 from $isunknown on a concatenation of indexed bits that are all known.
    always @(negedge clk) begin
        logic [2:0] pins;

        for (int copy = 0; copy < 3; copy++) begin
            if (armed[copy]) begin
                samples++;
                pins = {test_en[copy], det_sel[copy], ready[copy]};
                if ($isunknown(pins)) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("copy %0d at %0t: test_en %b det_sel %b ready %b",
                                 copy, $time, test_en[copy], det_sel[copy], ready[copy]);
                end
            end
        end
    end

    // STIMULUS
    function automatic int draw(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic between_edges();
        #(draw(100, 19900) * 1ps);
    endtask

    // Requests change at random, from glitches inside one period to slow
    // steps, until the resets are done.
    bit stop = 1'b0;

    initial begin
        while (!stop) begin
            @(posedge clk);
            between_edges();
            if (draw(0, 1)) test_req = !test_req;
            else read_out = !read_out;
            if (draw(0, 3) == 0) begin
                #(draw(1, 80) * 1ps);
                read_out = !read_out;
            end
            repeat (draw(0, 3) == 0 ? draw(0, 40) : draw(0, 3)) @(posedge clk);
        end
    end

    initial begin
        #3 rst_early_n = 1'b0;
        repeat (4) @(posedge clk);
        between_edges();
        rst_cold_n = 1'b1;
        rst_early_n = 1'b1;

        repeat (4) @(posedge clk);
        between_edges();
        rst_late_n = 1'b0;
        repeat (2) @(posedge clk);
        between_edges();
        rst_late_n = 1'b1;

        // MID-RUN RESETS
        for (int reset_index = 0; reset_index < RESETS; reset_index++) begin
            repeat (draw(1, 60)) @(posedge clk);
            between_edges();
            case (draw(0, 2))
                0: rst_cold_n = 1'b0;
                1: rst_early_n = 1'b0;
                2: rst_late_n = 1'b0;
            endcase
            repeat (draw(0, 3)) @(posedge clk);
            between_edges();
            {rst_cold_n, rst_early_n, rst_late_n} = '1;
        end
        repeat (20) @(posedge clk);
        stop = 1'b1;

        if (armed !== 3'b111 || samples == 0) $fatal(1, "a copy was never reset");
        $display("%0d samples over three copies", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
