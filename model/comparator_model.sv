// ----------------------------------------------------------------------------
// comparator_model.sv  latch comparator on the IF after offset storage
// ----------------------------------------------------------------------------

module comparator_model (
    input  logic strobe,
    input  logic rst_n,            // cal_rst_n: offset storage while low
    input  real  in_mv,            // differential IF at the comparator input
    input  real  trip_mv,          // trip point after storage
    output logic cmp
);

    logic last_strobe;

    initial cmp = 1'b0;

    // Latch decision and SR hold
    // Only a clean 0 to 1 strobe edge decides. An edge into or out of X or Z
    // may or may not have fired the latch, so cmp goes X. A strobe while rst_n
    // is not high meets both latch inputs clamped for storage, and a NaN input
    // has no sign (x == x is false only for NaN), so both give X as well.
    always @(strobe) begin
        if (strobe !== 1'b0 && last_strobe !== 1'b1) begin
            if (strobe === 1'b1 && last_strobe === 1'b0 && rst_n === 1'b1
                    && in_mv == in_mv && trip_mv == trip_mv)
                cmp <= in_mv > trip_mv;
            else
                cmp <= 1'bx;
        end
        last_strobe = strobe;
    end

endmodule
