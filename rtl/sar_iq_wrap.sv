// ----------------------------------------------------------------------------
// sar_iq_wrap.sv  d_cosim wrapper of the two-channel search
// ----------------------------------------------------------------------------

// As in sar_wrap, the first port of each bracket list is the vector's top
// bit, and each trim MSB leaves inverted so that the operating point, where
// d_cosim holds every output at zero, sees mid-scale on both channels.
module sar_iq_wrap (
    input  logic [3:0]  signals_in,
    output logic [14:0] signals_out
);

    logic       clk;
    logic       rst_n;
    logic       cmp_i;
    logic       cmp_q;
    logic [5:0] trim_i;
    logic [5:0] trim_q;
    logic       strobe;
    logic       done;
    logic       cal_rst_n;

    assign {clk, rst_n, cmp_i, cmp_q} = signals_in;
    assign signals_out = {~trim_i[5], trim_i[4:0], ~trim_q[5], trim_q[4:0], strobe, done, cal_rst_n};

    sar_iq searches (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp_i     (cmp_i),
        .cmp_q     (cmp_q),
        .trim_i    (trim_i),
        .trim_q    (trim_q),
        .strobe    (strobe),
        .done      (done),
        .cal_rst_n (cal_rst_n)
    );

endmodule
