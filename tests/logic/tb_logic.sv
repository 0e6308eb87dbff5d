`timescale 1ns / 1ps

// One controller against the reference, driven by its own random requests.
module vg_testctl_lane #(
    parameter int SETTLE = 0,     // 0 keeps the RTL's own SETTLE_CYCLES
    parameter int SEED = 1,
    parameter int SEQUENCES = 100
) (
    input logic clk
);

    logic rst_n = 1'b1;
    logic test_req = 1'b0;
    logic read_out = 1'b0;
    logic test_en, det_sel, ready;
    logic model_test_en, model_det_sel, model_ready;
    int   settle;
    int   seed = SEED;
    int   failures = 0;
    int   cycles = 0;
    int   resets = 0;
    bit   done = 1'b0;

    // DEVICE AND REFERENCE
    if (SETTLE == 0) begin : product
        vg_testctl dut (.*);
        assign settle = dut.SETTLE_CYCLES;
    end else begin : short_count
        vg_testctl #(.SETTLE_CYCLES(SETTLE)) dut (.*);
        assign settle = SETTLE;
    end

    vg_testctl_model model (
        .clk, .rst_n, .test_req, .read_out, .settle,
        .test_en(model_test_en), .det_sel(model_det_sel), .ready(model_ready)
    );

    // CHECKS
    task automatic compare(string name, logic actual, logic expected);
        if (actual !== expected) begin
            failures++;
            if (failures <= 10)
                $display("lane %0d cycle %0d: %s is %b, expected %b", SEED, cycles, name, actual, expected);
        end
    endtask

    always @(negedge clk) begin
        cycles++;
        compare("test_en", test_en, model_test_en);
        compare("det_sel", det_sel, model_det_sel);
        compare("ready", ready, model_ready);
    end

    // STIMULUS
    function automatic int draw(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Changes land strictly between clock edges (0.1 to 19.9 ns after a
    // rising edge), so the device and the reference sample the same value.
    task automatic between_edges();
        #(draw(100, 19900) * 1ps);
    endtask

    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic toggle_some();
        case (draw(0, 3))
            0, 1: test_req = !test_req;
            2: read_out = !read_out;
            3: begin
                test_req = !test_req;
                read_out = !read_out;
            end
        endcase
    endtask

    task automatic slow_change();
        @(posedge clk);
        between_edges();
        toggle_some();
        wait_cycles(settle + 4 + draw(0, 8));
    endtask

    task automatic change_during_count();
        @(posedge clk);
        between_edges();
        toggle_some();
        wait_cycles(draw(0, settle + 2));
    endtask

    task automatic short_pulse();
        logic on_test;

        on_test = draw(0, 1);
        @(posedge clk);
        between_edges();
        if (on_test) test_req = !test_req;
        else read_out = !read_out;
        wait_cycles(draw(1, 2));
        between_edges();
        if (on_test) test_req = !test_req;
        else read_out = !read_out;
        wait_cycles(draw(0, 3));
    endtask

    // Glitches start and end inside one clock period, so no edge sees them.
    task automatic glitches();
        int start;
        int width;
        logic on_test;

        repeat (draw(1, 4)) begin
            on_test = draw(0, 1);
            @(posedge clk);
            start = draw(100, 18000);
            width = draw(1, 19900 - start);
            #(start * 1ps);
            if (on_test) test_req = !test_req;
            else read_out = !read_out;
            #(width * 1ps);
            if (on_test) test_req = !test_req;
            else read_out = !read_out;
        end
    endtask

    task automatic reset_pulse();
        @(posedge clk);
        between_edges();
        rst_n = 1'b0;
        resets++;
        wait_cycles(draw(0, 3));
        between_edges();
        rst_n = 1'b1;
    endtask

    initial begin
        int kind;

        #1 rst_n = 1'b0;
        wait_cycles(3);
        between_edges();
        rst_n = 1'b1;

        for (int sequence_index = 0; sequence_index < SEQUENCES; sequence_index++) begin
            kind = draw(0, 99);
            if (kind < 30) slow_change();
            else if (kind < 60) change_during_count();
            else if (kind < 80) short_pulse();
            else if (kind < 98) glitches();
            else reset_pulse();
        end
        wait_cycles(settle + 8);

        // A run that never let the count finish, or never cut it short, has
        // not tested the counter.
        if (model.ready_rises == 0) begin
            failures++;
            $display("lane %0d: ready never rose", SEED);
        end
        if (settle > 1 && model.restarts == 0) begin
            failures++;
            $display("lane %0d: no change arrived during a count", SEED);
        end
        $display("lane %0d, settle %0d: %0d cycles, %0d rises of ready, %0d restarts, %0d resets, %0d failures",
                 SEED, settle, cycles, model.ready_rises, model.restarts, resets, failures);
        done = 1'b1;
    end

endmodule

module tb_logic;

    localparam int CYCLE_LIMIT = 2_000_000;

    logic clk = 1'b0;
    int   cycles = 0;

    always #10 clk = !clk;  // 50 MHz

    vg_testctl_lane #(.SETTLE(1), .SEED(11), .SEQUENCES(3000)) lane_one (.clk);
    vg_testctl_lane #(.SETTLE(13), .SEED(12), .SEQUENCES(3000)) lane_odd (.clk);
    vg_testctl_lane #(.SETTLE(16), .SEED(13), .SEQUENCES(3000)) lane_even (.clk);
    vg_testctl_lane #(.SEED(14), .SEQUENCES(60)) lane_product (.clk);

    initial begin
        wait (lane_one.done && lane_odd.done && lane_even.done && lane_product.done);
        $display("failures = %0d",
                 lane_one.failures + lane_odd.failures + lane_even.failures + lane_product.failures);
        $finish;
    end

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) $fatal(1, "no end after %0d cycles", CYCLE_LIMIT);
    end

endmodule
