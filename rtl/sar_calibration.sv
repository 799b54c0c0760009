// ----------------------------------------------------------------------------
// sar_calibration.sv  successive-approximation search for the offset trim
// ----------------------------------------------------------------------------

module sar_calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       strobe,
    output logic       done,
    output logic       cal_rst_n
);

    localparam logic [5:0] MIDSCALE = 6'b100000;

    logic [1:0] reset_chain;
    logic       reset_sync_n;
    logic       searching;
    logic       done_q;
    logic [5:0] trial;
    logic [5:0] code;
    logic [5:0] trim_next;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};
    end

    assign reset_sync_n = reset_chain[1];

    // Search sequence
    // The code is stored relative to mid-scale so that every register clears
    // to zero. A two-state simulator that starts from zeros then shows
    // mid-scale before the first clock edge.
    assign trim      = code ^ MIDSCALE;
    assign trim_next = (cmp ? trim : trim & ~trial) | (trial >> 1);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            searching <= 1'b0;
            done_q    <= 1'b0;
            trial     <= 6'b000000;
            code      <= 6'b000000;
        end else if (searching) begin
            code  <= trim_next ^ MIDSCALE;
            trial <= trial >> 1;
            if (trial[0]) begin
                searching <= 1'b0;
                done_q    <= 1'b1;
            end
        end else if (!done_q) begin
            // Idle cycle after release lets the comparator inputs settle
            searching <= 1'b1;
            trial     <= MIDSCALE;
        end
    end

    // Latch strobe
    // searching changes only on the rising edge, while the inverted clock is
    // low, so the gated strobe cannot glitch.
    assign strobe    = searching & ~clk;
    assign done      = done_q;
    assign cal_rst_n = reset_sync_n;

endmodule
