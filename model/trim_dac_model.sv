// ----------------------------------------------------------------------------
// trim_dac_model.sv  trim DAC shift of the differential IF
// ----------------------------------------------------------------------------

module trim_dac_model (
    input  logic [5:0] trim,
    input  logic       done,
    input  real        step0_mv, step1_mv, step2_mv, step3_mv, step4_mv, step5_mv,
    input  real        half_step_mv,
    output real        shift_mv      // differential IF change from mid-scale with done low
);

    localparam logic [5:0] MIDSCALE = 6'b100000;

    bit unknown_input;

    // Shift from mid-scale
    // A real output cannot carry X, and a NaN would read as a silent 0 at a
    // comparison downstream. While trim or done holds X or Z, shift_mv keeps
    // its last known value instead, unknown_input is raised for a testbench
    // to probe, and a warning is printed once on entry. trim and done are
    // tested apart because Icarus 12 and 13 report a concatenation as unknown
    // even when every bit is known.
    always @* begin
        if ($isunknown(trim) || $isunknown(done)) begin
            if (!unknown_input)
                $warning("trim_dac_model: trim %b or done %b unknown at %0t, shift held", trim, done, $time);
            unknown_input = 1'b1;
        end else begin
            unknown_input = 1'b0;
            shift_mv      = (real'(trim[0]) - real'(MIDSCALE[0])) * step0_mv
                          + (real'(trim[1]) - real'(MIDSCALE[1])) * step1_mv
                          + (real'(trim[2]) - real'(MIDSCALE[2])) * step2_mv
                          + (real'(trim[3]) - real'(MIDSCALE[3])) * step3_mv
                          + (real'(trim[4]) - real'(MIDSCALE[4])) * step4_mv
                          + (real'(trim[5]) - real'(MIDSCALE[5])) * step5_mv
                          + (done ? half_step_mv : 0.0);
        end
    end

endmodule
