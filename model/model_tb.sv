// ----------------------------------------------------------------------------
// model_tb.sv  tone and calibration runs of the mixer model
// ----------------------------------------------------------------------------
`timescale 1fs / 1fs

module model_tb;

    // model step, 64 a LO period
    // A sampled LO sign whose period is no whole number of steps has its edges
    // jitter on the step grid, and that jitter puts spurs next to the IF tones
    // at about -76 dB, near enough to a third-order product to move IIP3. The
    // LO is sampled half a step off its zero crossings for the same reason.
    localparam int LO_STEPS = 64;

    logic       tick = 1'b0;
    real        step_s;
    real        rf_emf_v = 0.0;
    real        lo_v = 0.0;
    logic [5:0] trim;
    logic       done;
    logic       strobe;
    logic       cal_rst_n;
    logic       clk = 1'b0;
    logic       rst_n;
    real        if_v;
    logic       cmp;

    // block figures
    real alpha1_a_per_v  = 0.0;
    real alpha3_a_per_v3 = 0.0;
    real quad_conversion = 0.0;
    real chain_cubic     = 0.0;
    real load_ohm        = 0.0;
    real if_pole_hz      = 0.0;
    real offset_mid_mv   = 0.0;
    real half_step_mv    = 0.0;
    real trip_mv         = 0.0;
    real step_mv [6]     = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    downmixer_model dut (
        .tick               (tick),
        .step_s             (step_s),
        .rf_emf_v           (rf_emf_v),
        .lo_v               (lo_v),
        .trim               (trim),
        .done               (done),
        .strobe             (strobe),
        .cal_rst_n          (cal_rst_n),
        .alpha1_a_per_v     (alpha1_a_per_v),
        .alpha3_a_per_v3    (alpha3_a_per_v3),
        .quad_conversion    (quad_conversion),
        .chain_cubic_per_a2 (chain_cubic),
        .load_ohm           (load_ohm),
        .if_pole_hz         (if_pole_hz),
        .offset_mid_mv      (offset_mid_mv),
        .step0_mv           (step_mv[0]),
        .step1_mv           (step_mv[1]),
        .step2_mv           (step_mv[2]),
        .step3_mv           (step_mv[3]),
        .step4_mv           (step_mv[4]),
        .step5_mv           (step_mv[5]),
        .half_step_mv       (half_step_mv),
        .trip_mv            (trip_mv),
        .if_v               (if_v),
        .cmp                (cmp)
    );

    sar_calibration search (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .trim      (trim),
        .strobe    (strobe),
        .done      (done),
        .cal_rst_n (cal_rst_n)
    );

    // ------------------------------------------------------------------------
    // Figures and run settings
    // ------------------------------------------------------------------------
    string samples_path;
    real   rf1_hz, rf2_hz, lo_hz;
    real   rf1_emf_v, rf2_emf_v;
    real   settle_s, record_s;

    task automatic need_real(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("model_tb: missing plusarg +%s", name);
            $fatal(1);
        end
    endtask

    // A run reads only the figures that its mode uses. The others stay at
    // zero: a tone run ignores DC, and a calibration run has no RF.
    task automatic read_signal_figures;
        need_real("alpha1",          alpha1_a_per_v);
        need_real("alpha3",          alpha3_a_per_v3);
        need_real("quad_conversion", quad_conversion);
        need_real("chain_cubic",     chain_cubic);
        need_real("load_ohm",        load_ohm);
        need_real("if_pole_hz",      if_pole_hz);
    endtask

    task automatic read_dc_figures;
        need_real("offset_mid_mv",   offset_mid_mv);
        need_real("step0_mv",        step_mv[0]);
        need_real("step1_mv",        step_mv[1]);
        need_real("step2_mv",        step_mv[2]);
        need_real("step3_mv",        step_mv[3]);
        need_real("step4_mv",        step_mv[4]);
        need_real("step5_mv",        step_mv[5]);
        need_real("half_step_mv",    half_step_mv);
        need_real("trip_mv",         trip_mv);
    endtask

    // ------------------------------------------------------------------------
    // Tone run: RF tones and LO, IF samples of whole periods to a file
    // ------------------------------------------------------------------------
    localparam real PI = 3.14159265358979;

    real  time_s;
    int   step_count;
    int   record_from;
    int   record_steps;
    int   samples_file;

    task automatic tone_run;
        need_real("rf1_hz",   rf1_hz);
        need_real("rf2_hz",   rf2_hz);
        need_real("lo_hz",    lo_hz);
        need_real("rf1_emf",  rf1_emf_v);
        need_real("rf2_emf",  rf2_emf_v);
        need_real("settle_s", settle_s);
        need_real("record_s", record_s);
        if (!$value$plusargs("samples=%s", samples_path)) begin
            $display("model_tb: missing plusarg +samples");
            $fatal(1);
        end

        samples_file = $fopen(samples_path, "w");
        if (samples_file == 0) begin
            $display("model_tb: cannot write %s", samples_path);
            $fatal(1);
        end

        step_s       = 1.0 / (LO_STEPS * lo_hz);
        record_from  = $rtoi(settle_s / step_s + 0.5);
        record_steps = $rtoi(record_s / step_s + 0.5);
        if ($abs(record_steps * step_s - record_s) > 1e-6 * step_s) begin
            $display("model_tb: record of %g s is no whole number of steps", record_s);
            $fatal(1);
        end
        $fdisplay(samples_file, "# step_s %.15e", step_s);

        for (step_count = 0; step_count < record_from + record_steps; step_count++) begin
            time_s   = step_count * step_s;
            rf_emf_v = rf1_emf_v * $cos(2.0 * PI * rf1_hz * time_s)
                     + rf2_emf_v * $cos(2.0 * PI * rf2_hz * time_s);
            lo_v     = $sin(2.0 * PI * lo_hz * (time_s + step_s / 2.0));
            #1 tick = 1'b1;
            #1 tick = 1'b0;
            if (step_count >= record_from)
                $fdisplay(samples_file, "%.12e", if_v);
        end

        $fclose(samples_file);
    endtask

    // ------------------------------------------------------------------------
    // Calibration run: RF terminated, reset released at 6 ns, 200 MHz clock
    // ------------------------------------------------------------------------
    // The clock rises at 2.5 ns + 5 ns k, as in the whole-circuit deck. With
    // no RF the IF pole holds no signal, so the model is not stepped.
    real done_s;
    int  final_code;

    always #2.5ns clk = ~clk;

    task automatic search_run;
        #6ns rst_n = 1'b1;
        fork
            begin
                @(posedge done);
                done_s = $realtime * 1e-15;
            end
            begin
                #200ns;
                $display("model_tb: done never rose");
                $fatal(1);
            end
        join_any
        disable fork;

        #5ns;
        final_code = trim;
        $display("done_ns = %.4f", done_s * 1e9);
        $display("final_code = %0d", final_code);
        $display("offset_after_mv = %.6f", if_v * 1e3);
    endtask

    // ------------------------------------------------------------------------
    // Code steps: the DAC's shift at each code, done low
    // ------------------------------------------------------------------------
    // A higher code lowers if_p minus if_n, so each of the 63 steps is taken
    // as the fall of the shift from one code to the next. A bit wired to the
    // wrong loads shows as a negative step.
    logic [5:0] sweep_code = 6'd0;
    real        sweep_shift_mv;
    real        previous_shift_mv;
    real        code_step_mv;
    real        code_step_min_mv;
    int         code_step_min_at;

    trim_dac_model sweep_dac (
        .trim         (sweep_code),
        .done         (1'b0),
        .step0_mv     (step_mv[0]),
        .step1_mv     (step_mv[1]),
        .step2_mv     (step_mv[2]),
        .step3_mv     (step_mv[3]),
        .step4_mv     (step_mv[4]),
        .step5_mv     (step_mv[5]),
        .half_step_mv (half_step_mv),
        .shift_mv     (sweep_shift_mv)
    );

    task automatic code_step_run;
        sweep_code = 6'd0;
        #1ps;
        previous_shift_mv = sweep_shift_mv;
        code_step_min_mv  = 1.0e9;
        for (int code = 1; code < 64; code++) begin
            sweep_code = code[5:0];
            #1ps;
            code_step_mv = previous_shift_mv - sweep_shift_mv;
            if (code_step_mv < code_step_min_mv) begin
                code_step_min_mv = code_step_mv;
                code_step_min_at = code;
            end
            previous_shift_mv = sweep_shift_mv;
        end
        $display("code_step_min_mv = %.6f", code_step_min_mv);
        $display("code_step_min_at = %0d", code_step_min_at);
    endtask

    // rst_n falls at time zero, so the search clears as it does at power-up
    initial begin
        rst_n = 1'b0;
        if ($test$plusargs("tones")) begin
            read_signal_figures();
            tone_run();
        end else if ($test$plusargs("search")) begin
            read_dc_figures();
            search_run();
            code_step_run();
        end
        else begin
            $display("model_tb: give +tones or +search");
            $fatal(1);
        end
        $finish;
    end

endmodule
