// ----------------------------------------------------------------------------
// reset_tb.sv  reset test of the search, fails on unknown outputs
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// One search and its models through three resets
// ----------------------------------------------------------------------------
// Reset is asserted at power-up (from X or from 1), after done and in the
// middle of a search. With CLOCK_MODE 1 or 2 the clock is held low or high
// through these three assertions, otherwise it runs. With PAIR set the
// two-channel search runs in place of the single one, its Q channel seeing
// the opposite offset, so the channels decide differently at every step.
module reset_case #(
    parameter string NAME       = "",
    parameter bit    START_HIGH = 1'b0,
    parameter int    CLOCK_MODE = 0,
    parameter bit    PAIR       = 1'b0
) (
    output int unknown_outputs,
    output bit finished,
    output bit stalled
);

    localparam int  PERIOD_PS       = 5000;    // 200 MHz
    localparam int  WATCHDOG_CYCLES = 20;
    localparam int  TAIL_CYCLES     = 2;       // checked after done
    localparam int  GRID_PS         = 1000;
    localparam real OFFSET_MV       = 17.3;
    localparam real TRIP_MV         = 0.2;
    localparam real LSB_MV          = -3.0;

    localparam int  RUNNING         = 0;
    localparam int  HELD_LOW        = 1;
    localparam int  HELD_HIGH       = 2;

    logic       clk;
    logic       clock_enable;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       strobe;
    logic       done;
    logic       cal_rst_n;
    logic       checking;
    real        shift_mv;
    logic [5:0] trim_q;
    logic       cmp_q;
    real        shift_q_mv;

    if (PAIR) begin : two_channels
        sar_iq search (
            .clk       (clk),
            .rst_n     (rst_n),
            .cmp_i     (cmp),
            .cmp_q     (cmp_q),
            .trim_i    (trim),
            .trim_q    (trim_q),
            .strobe    (strobe),
            .done      (done),
            .cal_rst_n (cal_rst_n)
        );

        trim_dac_model dac_q (
            .trim         (trim_q),
            .done         (done),
            .step0_mv     (LSB_MV *  0.98),
            .step1_mv     (LSB_MV *  2.03),
            .step2_mv     (LSB_MV *  3.96),
            .step3_mv     (LSB_MV *  8.10),
            .step4_mv     (LSB_MV * 15.80),
            .step5_mv     (LSB_MV * 32.30),
            .half_step_mv (LSB_MV *  0.50),
            .shift_mv     (shift_q_mv)
        );

        comparator_model comparator_q (
            .strobe  (strobe),
            .rst_n   (cal_rst_n),
            .in_mv   (-OFFSET_MV + shift_q_mv),
            .trip_mv (TRIP_MV),
            .cmp     (cmp_q)
        );
    end else begin : one_channel
        sar_calibration search (
            .clk       (clk),
            .rst_n     (rst_n),
            .cmp       (cmp),
            .trim      (trim),
            .strobe    (strobe),
            .done      (done),
            .cal_rst_n (cal_rst_n)
        );

        assign trim_q = 6'b100000;
    end

    // Steps with unequal mismatch
    trim_dac_model dac (
        .trim         (trim),
        .done         (done),
        .step0_mv     (LSB_MV *  1.02),
        .step1_mv     (LSB_MV *  1.98),
        .step2_mv     (LSB_MV *  4.05),
        .step3_mv     (LSB_MV *  7.90),
        .step4_mv     (LSB_MV * 16.20),
        .step5_mv     (LSB_MV * 31.70),
        .half_step_mv (LSB_MV *  0.50),
        .shift_mv     (shift_mv)
    );

    comparator_model comparator (
        .strobe  (strobe),
        .rst_n   (cal_rst_n),
        .in_mv   (OFFSET_MV + shift_mv),
        .trip_mv (TRIP_MV),
        .cmp     (cmp)
    );

    // ------------------------------------------------------------------------
    // Clock on a fixed grid
    // ------------------------------------------------------------------------
    // clk toggles only at multiples of half a period while clock_enable is
    // high, so a stopped clock keeps its level and restarts on the grid.
    always begin
        #(PERIOD_PS / 2);
        if (clock_enable === 1'b1) clk = ~clk;
    end

    task automatic stop_clock();
        if (CLOCK_MODE == HELD_LOW)  @(negedge clk);
        if (CLOCK_MODE == HELD_HIGH) @(posedge clk);
        if (CLOCK_MODE != RUNNING)   clock_enable = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Unknown-output checks
    // ------------------------------------------------------------------------
    task automatic check_outputs();
        if ($isunknown(trim))      report("trim", $sformatf("%b", trim));
        if ($isunknown(trim_q))    report("trim_q", $sformatf("%b", trim_q));
        if ($isunknown(strobe))    report("strobe", $sformatf("%b", strobe));
        if ($isunknown(done))      report("done", $sformatf("%b", done));
        if ($isunknown(cal_rst_n)) report("cal_rst_n", $sformatf("%b", cal_rst_n));
    endtask

    task automatic report(input string signal, input string value);
        unknown_outputs++;
        $display("case %s: %s unknown (%s) at %0t ps", NAME, signal, value, $time);
    endtask

    // 1 ps after every input or output change, and on a 1 ns grid
    always @(clk or rst_n or trim or trim_q or strobe or done or cal_rst_n) begin
        if (checking === 1'b1) begin
            #1;
            check_outputs();
        end
    end

    always #(GRID_PS) if (checking === 1'b1) check_outputs();

    // ------------------------------------------------------------------------
    // Sequence steps
    // ------------------------------------------------------------------------
    task automatic assert_reset();
        checking = 1'b1;
        rst_n    = 1'b0;
    endtask

    // Release, with a stopped clock restarted afterwards
    task automatic release_reset(input int phase_ps);
        if (clock_enable === 1'b1) begin
            @(posedge clk);
            #(phase_ps);
            rst_n = 1'b1;
        end else begin
            rst_n = 1'b1;
            #(phase_ps);
            clock_enable = 1'b1;
        end
    endtask

    task automatic finish_search();
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < WATCHDOG_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (done !== 1'b1) begin
            $display("case %s: done not raised within %0d cycles of release", NAME, WATCHDOG_CYCLES);
            stalled = 1'b1;
        end
        repeat (TAIL_CYCLES) @(posedge clk);
        #1;
        check_outputs();
        checking = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        unknown_outputs = 0;
        finished        = 1'b0;
        stalled         = 1'b0;
        checking        = 1'b0;

        // Power-up with rst_n X or 1
        #1000;
        clk          = CLOCK_MODE == HELD_HIGH;
        clock_enable = CLOCK_MODE == RUNNING;
        #1000;
        if (START_HIGH) rst_n = 1'b1;
        #19300;
        assert_reset();
        #10000;
        release_reset(1250);
        finish_search();

        // After done
        #3700;
        stop_clock();
        #1100;
        assert_reset();
        #8000;
        release_reset(3750);
        finish_search();

        // In the middle of a search, strobe high with a running or held-low
        // clock
        #2200;
        assert_reset();
        #600;
        release_reset(2600);
        repeat (5) @(posedge clk);
        #3400;
        stop_clock();
        #300;
        assert_reset();
        #7000;
        if (clock_enable !== 1'b1) begin
            clock_enable = 1'b1;
            @(posedge clk);
        end
        release_reset(400);
        finish_search();

        finished = 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------
module reset_tb;

    localparam int CASES = 12;

    // 4-state arrays, because Icarus 12 writes a vvp file that its own vvp
    // cannot read for 2-state arrays driven from output ports
    integer unknown_outputs [CASES];
    logic   finished        [CASES];
    logic   stalled         [CASES];
    int     total;
    bit     any_stalled;

    reset_case #(.NAME("x_running"),   .START_HIGH(1'b0), .CLOCK_MODE(0))
        x_running   (.unknown_outputs(unknown_outputs[0]), .finished(finished[0]), .stalled(stalled[0]));
    reset_case #(.NAME("x_held_low"),  .START_HIGH(1'b0), .CLOCK_MODE(1))
        x_held_low  (.unknown_outputs(unknown_outputs[1]), .finished(finished[1]), .stalled(stalled[1]));
    reset_case #(.NAME("x_held_high"), .START_HIGH(1'b0), .CLOCK_MODE(2))
        x_held_high (.unknown_outputs(unknown_outputs[2]), .finished(finished[2]), .stalled(stalled[2]));
    reset_case #(.NAME("one_running"),   .START_HIGH(1'b1), .CLOCK_MODE(0))
        one_running   (.unknown_outputs(unknown_outputs[3]), .finished(finished[3]), .stalled(stalled[3]));
    reset_case #(.NAME("one_held_low"),  .START_HIGH(1'b1), .CLOCK_MODE(1))
        one_held_low  (.unknown_outputs(unknown_outputs[4]), .finished(finished[4]), .stalled(stalled[4]));
    reset_case #(.NAME("one_held_high"), .START_HIGH(1'b1), .CLOCK_MODE(2))
        one_held_high (.unknown_outputs(unknown_outputs[5]), .finished(finished[5]), .stalled(stalled[5]));

    reset_case #(.NAME("pair_x_running"),     .START_HIGH(1'b0), .CLOCK_MODE(0), .PAIR(1'b1))
        pair_x_running     (.unknown_outputs(unknown_outputs[6]),  .finished(finished[6]),  .stalled(stalled[6]));
    reset_case #(.NAME("pair_x_held_low"),    .START_HIGH(1'b0), .CLOCK_MODE(1), .PAIR(1'b1))
        pair_x_held_low    (.unknown_outputs(unknown_outputs[7]),  .finished(finished[7]),  .stalled(stalled[7]));
    reset_case #(.NAME("pair_x_held_high"),   .START_HIGH(1'b0), .CLOCK_MODE(2), .PAIR(1'b1))
        pair_x_held_high   (.unknown_outputs(unknown_outputs[8]),  .finished(finished[8]),  .stalled(stalled[8]));
    reset_case #(.NAME("pair_one_running"),   .START_HIGH(1'b1), .CLOCK_MODE(0), .PAIR(1'b1))
        pair_one_running   (.unknown_outputs(unknown_outputs[9]),  .finished(finished[9]),  .stalled(stalled[9]));
    reset_case #(.NAME("pair_one_held_low"),  .START_HIGH(1'b1), .CLOCK_MODE(1), .PAIR(1'b1))
        pair_one_held_low  (.unknown_outputs(unknown_outputs[10]), .finished(finished[10]), .stalled(stalled[10]));
    reset_case #(.NAME("pair_one_held_high"), .START_HIGH(1'b1), .CLOCK_MODE(2), .PAIR(1'b1))
        pair_one_held_high (.unknown_outputs(unknown_outputs[11]), .finished(finished[11]), .stalled(stalled[11]));

    function automatic bit all_finished();
        for (int index = 0; index < CASES; index++)
            if (finished[index] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    // A search that stalls with every output known leaves the test undecided,
    // so no figure is printed then
    initial begin
        while (!all_finished()) #1000;
        total       = 0;
        any_stalled = 1'b0;
        for (int index = 0; index < CASES; index++) begin
            total       += unknown_outputs[index];
            any_stalled |= stalled[index];
        end
        if (any_stalled && total == 0) $fatal(1, "reset test undecided, a search did not finish");
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
