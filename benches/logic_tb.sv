// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of the calibration search
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam int  PERIOD_PS       = 5000;         // 200 MHz
    localparam int  FIRST_RISE_PS   = PERIOD_PS / 2;
    localparam int  DONE_EDGE       = 9;            // two synchroniser edges, idle, six decisions
    localparam int  DECISIONS       = 6;
    localparam int  RANDOM_SEARCHES = 300;
    localparam int  WATCHDOG_CYCLES = 20;
    localparam int  SEED            = 1;

    localparam real LSB_MIN_MV      = 2.0;
    localparam real LSB_MAX_MV      = 4.0;
    localparam real MISMATCH        = 0.02;         // uniform, each bit and the half step
    localparam real TRIP_SPREAD_MV  = 3.8;          // 3 sigma of the stored trip point
    localparam real OFFSET_SPAN_MV  = 80.0;         // past the 60 mV trim range

    localparam logic [5:0] MIDSCALE = 6'b100000;

    localparam int  FIXED_SEARCHES  = 20;
    localparam int  PHASES          = 9;

    // Offsets at both ends of the range and well past them, ahead of the
    // random draws
    real fixed_offset_mv [FIXED_SEARCHES];

    // Phases after a rising edge, in ps. 0 releases in the time step of the
    // edge itself and 5000 at the next edge from a delay, so both scheduling
    // orders against the synchroniser occur.
    int  phase_ps    [PHASES];
    int  abort_edges [5];
    int  low_edges   [3];
    int  hold_edges  [4];

    // Element by element, because Icarus 12 takes no whole-array assignment
    initial begin
        fixed_offset_mv[0]  =   0.0;  fixed_offset_mv[1]  =   0.3;  fixed_offset_mv[2]  =  -0.3;
        fixed_offset_mv[3]  =   1.5;  fixed_offset_mv[4]  =  -1.5;  fixed_offset_mv[5]  =  30.0;
        fixed_offset_mv[6]  = -30.0;  fixed_offset_mv[7]  =  59.0;  fixed_offset_mv[8]  = -59.0;
        fixed_offset_mv[9]  =  60.0;  fixed_offset_mv[10] = -60.0;  fixed_offset_mv[11] =  62.0;
        fixed_offset_mv[12] = -62.0;  fixed_offset_mv[13] =  66.0;  fixed_offset_mv[14] = -66.0;
        fixed_offset_mv[15] =  75.0;  fixed_offset_mv[16] = -75.0;  fixed_offset_mv[17] = 120.0;
        fixed_offset_mv[18] = -120.0; fixed_offset_mv[19] = 500.0;

        phase_ps[0] = 0;     phase_ps[1] = 1;     phase_ps[2] = 1250;
        phase_ps[3] = 2499;  phase_ps[4] = 2500;  phase_ps[5] = 2501;
        phase_ps[6] = 3750;  phase_ps[7] = 4999;  phase_ps[8] = 5000;

        for (int index = 0; index < 5; index++) abort_edges[index] = index + 2;
        low_edges[0]  = 0;  low_edges[1]  = 1;  low_edges[2]  = 3;
        hold_edges[0] = 1;  hold_edges[1] = 2;  hold_edges[2] = 5;  hold_edges[3] = 12;
    end

    // ------------------------------------------------------------------------
    // Search, DAC and comparator
    // ------------------------------------------------------------------------
    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       strobe;
    logic       done;
    logic       cal_rst_n;

    real        step_mv [6];
    real        half_step_mv;
    real        offset_mv;
    real        trip_mv;
    real        shift_mv;
    real        if_mv;

    sar_calibration search (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .trim      (trim),
        .strobe    (strobe),
        .done      (done),
        .cal_rst_n (cal_rst_n)
    );

    trim_dac_model dac (
        .trim         (trim),
        .done         (done),
        .step0_mv     (step_mv[0]),
        .step1_mv     (step_mv[1]),
        .step2_mv     (step_mv[2]),
        .step3_mv     (step_mv[3]),
        .step4_mv     (step_mv[4]),
        .step5_mv     (step_mv[5]),
        .half_step_mv (half_step_mv),
        .shift_mv     (shift_mv)
    );

    always @* if_mv = offset_mv + shift_mv;

    // ------------------------------------------------------------------------
    // Two-channel search
    // ------------------------------------------------------------------------
    // Channel I takes the single search's comparator, so it must step exactly
    // as that search does. Channel Q sees an offset and trip point of its
    // own, opposite to channel I's in the fixed searches, so the two channels
    // decide differently in both orders.
    logic [5:0] trim_i;
    logic [5:0] trim_q;
    logic       cmp_q;
    logic       strobe_pair;
    logic       done_pair;
    logic       cal_rst_n_pair;

    real        offset_q_mv;
    real        trip_q_mv;
    real        shift_q_mv;
    real        if_q_mv;

    sar_iq pair (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp_i     (cmp),
        .cmp_q     (cmp_q),
        .trim_i    (trim_i),
        .trim_q    (trim_q),
        .strobe    (strobe_pair),
        .done      (done_pair),
        .cal_rst_n (cal_rst_n_pair)
    );

    trim_dac_model dac_q (
        .trim         (trim_q),
        .done         (done_pair),
        .step0_mv     (step_mv[0]),
        .step1_mv     (step_mv[1]),
        .step2_mv     (step_mv[2]),
        .step3_mv     (step_mv[3]),
        .step4_mv     (step_mv[4]),
        .step5_mv     (step_mv[5]),
        .half_step_mv (half_step_mv),
        .shift_mv     (shift_q_mv)
    );

    always @* if_q_mv = offset_q_mv + shift_q_mv;

    comparator_model comparator_q (
        .strobe  (strobe_pair),
        .rst_n   (cal_rst_n_pair),
        .in_mv   (if_q_mv),
        .trip_mv (trip_q_mv),
        .cmp     (cmp_q)
    );

    comparator_model comparator (
        .strobe  (strobe),
        .rst_n   (cal_rst_n),
        .in_mv   (if_mv),
        .trip_mv (trip_mv),
        .cmp     (cmp)
    );

    // Clock
    initial begin
        clk = 1'b0;
        forever #(PERIOD_PS / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    bit     window;
    bit     holding;
    int     strobe_pulses;
    int     late_strobes;
    int     done_rises;
    int     hold_changes;
    longint release_ps;
    longint done_ps;

    always @(posedge strobe) if (window && strobe === 1'b1) strobe_pulses++;

    always @(strobe) if (holding && strobe !== 1'b0) late_strobes++;

    always @(posedge done) begin
        if (window) begin
            done_rises++;
            done_ps = $time;
        end
    end

    always @(trim or trim_q or done) if (holding) hold_changes++;

    always @(posedge dac.unknown_input) if (window) fail("trim or done unknown at the DAC");
    always @(posedge dac_q.unknown_input) if (window) fail("trim or done unknown at the Q channel's DAC");

    // Checked 1 ps after each change, so both searches have taken the edge
    int pair_differences;

    always @(trim or trim_i or strobe or strobe_pair or done or done_pair or cal_rst_n or cal_rst_n_pair) begin
        #1;
        if (trim_i !== trim || strobe_pair !== strobe || done_pair !== done || cal_rst_n_pair !== cal_rst_n)
            pair_differences++;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    int    seed;
    int    failures;
    int    search_index;
    int    release_phase_ps;
    string case_text;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // Differential IF at a code, as the comparator sees it
    function automatic real if_at(input logic [5:0] code, input logic done_level, input real offset);
        real level;
        level = offset + (done_level ? half_step_mv : 0.0);
        for (int k = 0; k < 6; k++)
            level += (real'(code[k]) - real'(MIDSCALE[k])) * step_mv[k];
        return level;
    endfunction

    // Code whose residual after done lies nearest the trip point
    function automatic logic [5:0] ideal_code(input real offset, input real trip);
        logic [5:0] best;
        real        best_error;
        real        error;
        best       = MIDSCALE;
        best_error = 1.0e9;
        for (int code = 0; code < 64; code++) begin
            error = if_at(code[5:0], 1'b1, offset) - trip;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best       = code[5:0];
                best_error = error;
            end
        end
        return best;
    endfunction

    // Rising edges up to and including a time
    function automatic longint edges_until(input longint time_ps);
        if (time_ps < FIRST_RISE_PS) return 0;
        return (time_ps - FIRST_RISE_PS) / PERIOD_PS + 1;
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("search %0d (%s): %s", search_index, case_text, text);
    endtask

    task automatic wait_phase(input int phase_ps);
        @(posedge clk);
        if (phase_ps > 0) #(phase_ps);
    endtask

    // A pulse before the hold cuts a search short, and done must still be low
    task automatic assert_reset();
        if (window && !holding && done_rises != 0)
            fail("done rose before the search was cut short");
        holding = 1'b0;
        window  = 1'b0;
        rst_n   = 1'b0;
        #1;
        if (cal_rst_n !== 1'b0 || strobe !== 1'b0 || done !== 1'b0 || trim !== MIDSCALE || trim_q !== MIDSCALE)
            fail($sformatf("under reset cal_rst_n %b, strobe %b, done %b and codes %0d and %0d, expected 0, 0, 0, 32 and 32",
                           cal_rst_n, strobe, done, trim, trim_q));
    endtask

    task automatic release_reset(input int phase_ps);
        strobe_pulses    = 0;
        late_strobes     = 0;
        done_rises       = 0;
        hold_changes     = 0;
        release_phase_ps = phase_ps;
        release_ps       = $time;
        window           = 1'b1;
        rst_n            = 1'b1;
    endtask

    // Reset pulse asserted at a phase after the next rising edge and released
    // at a phase low_edges edges later, or within the same cycle when
    // low_edges is 0 and the release phase is the later one. With rst_n
    // already low only the release is made.
    task automatic pulse_reset(input int assert_phase_ps, input int low_edges, input int release_phase_ps);
        bit same_cycle;
        same_cycle = 1'b0;
        if (rst_n !== 1'b0) begin
            wait_phase(assert_phase_ps % PERIOD_PS);
            assert_reset();
            same_cycle = low_edges == 0 && release_phase_ps > assert_phase_ps;
            if (same_cycle)
                #(release_phase_ps - assert_phase_ps - 1);
            else
                repeat (low_edges > 1 ? low_edges - 1 : 0) @(posedge clk);
        end
        if (!same_cycle) wait_phase(release_phase_ps);
        release_reset(release_phase_ps);
    endtask

    // ------------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------------
    task automatic run_search(input int index);
        real        lsb_mv;
        int         abort_count;
        int         cycles;

        // Draw
        search_index = index;
        offset_mv    = index < FIXED_SEARCHES ? fixed_offset_mv[index]
                                              : uniform(-OFFSET_SPAN_MV, OFFSET_SPAN_MV);
        lsb_mv       = uniform(LSB_MIN_MV, LSB_MAX_MV);
        for (int k = 0; k < 6; k++)
            step_mv[k] = -lsb_mv * (2.0 ** k) * (1.0 + uniform(-MISMATCH, MISMATCH));
        half_step_mv = -0.5 * lsb_mv * (1.0 + uniform(-MISMATCH, MISMATCH));
        trip_mv      = uniform(-TRIP_SPREAD_MV, TRIP_SPREAD_MV);
        offset_q_mv  = index < FIXED_SEARCHES ? -offset_mv : uniform(-OFFSET_SPAN_MV, OFFSET_SPAN_MV);
        trip_q_mv    = uniform(-TRIP_SPREAD_MV, TRIP_SPREAD_MV);
        pair_differences = 0;

        // Release
        pulse_reset(phase_ps[(index * 5 + 3) % PHASES], low_edges[(index / PHASES) % 3],
                    phase_ps[index % PHASES]);

        // Reset pulse in the middle of the search
        if (index % 3 == 1) begin
            abort_count = abort_edges[(index / 3) % 5];
            case_text   = $sformatf("offset %.3f mV, trip %.3f mV, LSB %.3f mV, reset again %0d edges after release",
                                    offset_mv, trip_mv, lsb_mv, abort_count);
            repeat (abort_count - 1) @(posedge clk);
            pulse_reset(phase_ps[(index / 3 + 2) % PHASES], low_edges[index % 3],
                        phase_ps[(index * 2 + 4) % PHASES]);
        end
        case_text = $sformatf("offset %.3f mV, trip %.3f mV, LSB %.3f mV, release %0d ps after a rising edge",
                              offset_mv, trip_mv, lsb_mv, release_phase_ps);

        // Search
        cycles = 0;
        while (done !== 1'b1 && cycles < WATCHDOG_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (done !== 1'b1)
            fail($sformatf("done not raised within %0d cycles of release", WATCHDOG_CYCLES));
        else
            check_search(index);
    endtask

    // Past either end of the range every decision goes one way, and inside
    // it the code lies within one step of the ideal one
    task automatic check_code(input string channel, input logic [5:0] final_code,
                              input real offset, input real trip);
        bit         out_of_range;
        logic [5:0] expected;
        out_of_range = 1'b1;
        if (if_at(6'b111111, 1'b0, offset) > trip)
            expected = 6'b111111;
        else if (if_at(6'b000000, 1'b0, offset) <= trip)
            expected = 6'b000000;
        else begin
            out_of_range = 1'b0;
            expected     = ideal_code(offset, trip);
        end
        if (out_of_range ? final_code !== expected
                         : $isunknown(final_code) || final_code > expected + 1 || final_code + 1 < expected)
            fail($sformatf("%sfinal code %0d, ideal %0d, residual %.3f mV", channel, final_code, expected,
                           if_at(final_code, 1'b1, offset) - trip));
    endtask

    // ------------------------------------------------------------------------
    // Hold and checks after done
    // ------------------------------------------------------------------------
    task automatic check_search(input int index);
        longint     done_edge;
        bit         release_on_edge;
        logic [5:0] final_code;

        // Hold
        final_code = trim;
        holding    = 1'b1;
        repeat (hold_edges[index % 4]) @(posedge clk);
        #(phase_ps[(index * 3) % PHASES] % PERIOD_PS);

        // Checks
        if (strobe_pulses != DECISIONS)
            fail($sformatf("%0d strobe pulses, expected %0d", strobe_pulses, DECISIONS));

        done_edge       = edges_until(done_ps) - edges_until(release_ps);
        release_on_edge = release_ps >= FIRST_RISE_PS && (release_ps - FIRST_RISE_PS) % PERIOD_PS == 0;
        if (done_rises != 1)
            fail($sformatf("done rose %0d times", done_rises));
        else if (!(done_edge == DONE_EDGE || (release_on_edge && done_edge == DONE_EDGE - 1)))
            fail($sformatf("done rose on rising edge %0d after release, expected %0d", done_edge, DONE_EDGE));

        check_code("", final_code, offset_mv, trip_mv);
        check_code("Q channel: ", trim_q, offset_q_mv, trip_q_mv);
        if (pair_differences != 0)
            fail($sformatf("the two-channel search's channel I, strobe, done or reset differed from the single search %0d times",
                           pair_differences));

        if (late_strobes != 0)
            fail($sformatf("strobe rose %0d times after done", late_strobes));
        if (hold_changes != 0 || trim !== final_code || done !== 1'b1)
            fail($sformatf("code or done changed %0d times before the next reset", hold_changes));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        seed     = SEED;
        failures = 0;
        rst_n    = 1'b0;
        @(posedge clk);

        for (int index = 0; index < FIXED_SEARCHES + RANDOM_SEARCHES; index++)
            run_search(index);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
