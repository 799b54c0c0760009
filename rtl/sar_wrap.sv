// ----------------------------------------------------------------------------
// sar_wrap.sv  d_cosim wrapper with one input and one output vector
// ----------------------------------------------------------------------------

// The d_cosim shim maps the first port of each bracket list to the vector's
// most significant bit, so the instance lists [clk rst_n cmp] and
// [~trim5 trim4 trim3 trim2 trim1 trim0 strobe done cal_rst_n].
// trim5 leaves inverted because d_cosim holds every output at zero through
// the operating point, and the instance inverts it back to show mid-scale.
module sar_wrap (
    input  logic [2:0] signals_in,
    output logic [8:0] signals_out
);

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       strobe;
    logic       done;
    logic       cal_rst_n;

    assign {clk, rst_n, cmp} = signals_in;
    assign signals_out       = {~trim[5], trim[4:0], strobe, done, cal_rst_n};

    sar_calibration search (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .trim      (trim),
        .strobe    (strobe),
        .done      (done),
        .cal_rst_n (cal_rst_n)
    );

endmodule
