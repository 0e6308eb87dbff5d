// Test-mode control of the front amplifier macro, in the core clock domain.

module vg_testctl #(
    parameter int SETTLE_CYCLES = 600  // detector settling, 12 us at 50 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_req,
    input  logic read_out,
    output logic test_en,
    output logic det_sel,
    output logic ready
);

    localparam int COUNT_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    // RESET SYNCHRONISER
    logic [1:0] reset_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_stages <= '0;
        else reset_stages <= {reset_stages[0], 1'b1};
    end

    assign reset_n = reset_stages[1];

    // REQUEST SYNCHRONISERS
    logic [1:0] test_stages;
    logic [1:0] read_stages;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_stages <= '0;
            read_stages <= '0;
        end else begin
            test_stages <= {test_stages[0], test_req};
            read_stages <= {read_stages[0], read_out};
        end
    end

    // MODE PINS
    logic test_next;
    logic select_next;
    logic change;

    assign test_next   = test_stages[1];
    assign select_next = test_stages[1] & read_stages[1];
    assign change      = (test_next != test_en) || (select_next != det_sel);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_en <= 1'b0;
            det_sel <= 1'b0;
        end else begin
            test_en <= test_next;
            det_sel <= select_next;
        end
    end

    // SETTLE COUNTER
    // The counter runs down from SETTLE_CYCLES - 1 after each change, so that
    // ready rises exactly SETTLE_CYCLES cycles after the pins moved.
    logic [COUNT_WIDTH-1:0] remaining;
    logic                   settled;

    assign settled = remaining == '0;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) remaining <= '0;
        else if (change) remaining <= COUNT_LAST;
        else if (!settled) remaining <= remaining - 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) ready <= 1'b0;
        else ready <= settled && test_en && !change;
    end

endmodule
