// Cycle-level reference of vg_testctl, written from its port behaviour.

module vg_testctl_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test_req,
    input  logic read_out,
    input  int   settle,
    output logic test_en,
    output logic det_sel,
    output logic ready
);

    // A request seen at one clock edge reaches the pins two edges later, and
    // the block samples requests again from the third edge after rst_n rises.
    localparam int DELAY = 2;
    localparam int RELEASE_EDGES = 3;

    logic test_seen [DELAY];
    logic read_seen [DELAY];
    int   edges_since_release;
    int   since_change;  // edges since the pins last moved, held at settle

    // COVERAGE
    int ready_rises = 0;
    int restarts = 0;    // changes that arrived before the count completed

    always @(posedge clk or negedge rst_n) begin
        logic test_now;
        logic select_now;

        if (!rst_n) begin
            for (int i = 0; i < DELAY; i++) begin
                test_seen[i] = 1'b0;
                read_seen[i] = 1'b0;
            end
            edges_since_release = 0;
            since_change = settle;
            test_en <= 1'b0;
            det_sel <= 1'b0;
            ready <= 1'b0;
        end else if (edges_since_release < RELEASE_EDGES - 1) begin
            edges_since_release++;
        end else begin
            test_now = test_seen[DELAY-1];
            select_now = test_now && read_seen[DELAY-1];

            for (int i = DELAY - 1; i > 0; i--) begin
                test_seen[i] = test_seen[i-1];
                read_seen[i] = read_seen[i-1];
            end
            test_seen[0] = test_req;
            read_seen[0] = read_out;

            if (test_now != test_en || select_now != det_sel) begin
                if (since_change > 0 && since_change < settle) restarts++;
                since_change = 0;
            end else if (since_change < settle) begin
                since_change++;
            end

            if (test_now && since_change >= settle && !ready) ready_rises++;

            test_en <= test_now;
            det_sel <= select_now;
            ready <= test_now && since_change >= settle;
        end
    end

endmodule
