// ----------------------------------------------------------------------------
// sar_iq.sv  offset searches of the I and Q channels
// ----------------------------------------------------------------------------

module sar_iq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic [5:0] trim_i,
    output logic [5:0] trim_q,
    output logic       strobe,
    output logic       done,
    output logic       cal_rst_n
);

    logic strobe_i, strobe_q;
    logic done_i, done_q;
    logic cal_rst_n_i, cal_rst_n_q;

    sar_calibration search_i (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp_i),
        .trim      (trim_i),
        .strobe    (strobe_i),
        .done      (done_i),
        .cal_rst_n (cal_rst_n_i)
    );

    sar_calibration search_q (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp_q),
        .trim      (trim_q),
        .strobe    (strobe_q),
        .done      (done_q),
        .cal_rst_n (cal_rst_n_q)
    );

    // Shared controls
    // Both searches leave reset and step on the same edges, so their strobes,
    // done flags and synchronised resets are equal cycle by cycle. The gates
    // only give each shared output one driver.
    assign strobe    = strobe_i | strobe_q;
    assign done      = done_i & done_q;
    assign cal_rst_n = cal_rst_n_i & cal_rst_n_q;

endmodule
