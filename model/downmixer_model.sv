// ----------------------------------------------------------------------------
// downmixer_model.sv  real-number model of the calibrated mixer
// ----------------------------------------------------------------------------

// ----------------------------------------------------------------------------
// Transconductance pair
// ----------------------------------------------------------------------------
module gm_pair_model (
    input  real rf_emf_v,
    input  real alpha1_a_per_v,
    input  real alpha3_a_per_v3,
    output real pair_a
);

    always @*
        pair_a = alpha1_a_per_v * rf_emf_v + alpha3_a_per_v3 * rf_emf_v ** 3;

endmodule

// ----------------------------------------------------------------------------
// Switching quad
// ----------------------------------------------------------------------------
// An ideal LO sign converts a tone with a factor of 2/pi. The measured
// conversion already holds that factor, so the sign is scaled by its inverse.
// The quad, loads and followers compress as well. Their odd term is referred
// to the pair current that drives the quad: i + chain_cubic i^3.
module switching_quad_model (
    input  real lo_v,
    input  real pair_a,
    input  real quad_conversion,
    input  real chain_cubic_per_a2,
    output real load_a
);

    localparam real PI = 3.14159265358979;

    real lo_sign;
    real drive_a;

    always @* begin
        lo_sign = (lo_v > 0.0) ? 1.0 : ((lo_v < 0.0) ? -1.0 : 0.0);
        drive_a = pair_a + chain_cubic_per_a2 * pair_a ** 3;
        load_a  = quad_conversion * PI / 2.0 * lo_sign * drive_a;
    end

endmodule

// ----------------------------------------------------------------------------
// Loads, followers and IF pole
// ----------------------------------------------------------------------------
// One pole, stepped exactly for a held input: y += (1 - exp(-2 pi fp dt)) (x - y)
module load_follower_model (
    input  logic tick,
    input  real  step_s,
    input  real  load_a,
    input  real  load_ohm,
    input  real  if_pole_hz,
    output real  signal_v
);

    localparam real PI = 3.14159265358979;

    real settle;

    initial signal_v = 0.0;

    always @(posedge tick) begin
        settle    = 1.0 - $exp(-2.0 * PI * if_pole_hz * step_s);
        signal_v <= signal_v + settle * (load_ohm * load_a - signal_v);
    end

endmodule

// ----------------------------------------------------------------------------
// Mixer with its trim and comparator
// ----------------------------------------------------------------------------
// Every figure comes from a block simulation of the same corner and mismatch
// draw.
module downmixer_model (
    input  logic       tick,
    input  real        step_s,
    input  real        rf_emf_v,
    input  real        lo_v,
    input  logic [5:0] trim,
    input  logic       done,
    input  logic       strobe,
    input  logic       cal_rst_n,

    // transconductance pair: i = alpha1 v + alpha3 v^3, v the RF source EMF
    input  real        alpha1_a_per_v,
    input  real        alpha3_a_per_v3,

    // quad: IF current into the loads per unit of 60 GHz pair current, and
    // the odd term of the quad, loads and followers on that current
    input  real        quad_conversion,
    input  real        chain_cubic_per_a2,

    // loads and followers: transimpedance to the IF port and its pole
    input  real        load_ohm,
    input  real        if_pole_hz,

    // DC at the IF port: offset at mid-scale, trim steps, comparator trip
    input  real        offset_mid_mv,
    input  real        step0_mv, step1_mv, step2_mv, step3_mv, step4_mv, step5_mv,
    input  real        half_step_mv,
    input  real        trip_mv,

    output real        if_v,
    output logic       cmp
);

    real pair_a;
    real load_a;
    real signal_v;
    real shift_mv;
    real if_mv;

    gm_pair_model pair (
        .rf_emf_v        (rf_emf_v),
        .alpha1_a_per_v  (alpha1_a_per_v),
        .alpha3_a_per_v3 (alpha3_a_per_v3),
        .pair_a          (pair_a)
    );

    switching_quad_model quad (
        .lo_v               (lo_v),
        .pair_a             (pair_a),
        .quad_conversion    (quad_conversion),
        .chain_cubic_per_a2 (chain_cubic_per_a2),
        .load_a             (load_a)
    );

    load_follower_model load (
        .tick            (tick),
        .step_s          (step_s),
        .load_a          (load_a),
        .load_ohm        (load_ohm),
        .if_pole_hz      (if_pole_hz),
        .signal_v        (signal_v)
    );

    trim_dac_model dac (
        .trim            (trim),
        .done            (done),
        .step0_mv        (step0_mv),
        .step1_mv        (step1_mv),
        .step2_mv        (step2_mv),
        .step3_mv        (step3_mv),
        .step4_mv        (step4_mv),
        .step5_mv        (step5_mv),
        .half_step_mv    (half_step_mv),
        .shift_mv        (shift_mv)
    );

    // IF port
    always @* begin
        if_mv = 1e3 * signal_v + offset_mid_mv + shift_mv;
        if_v  = 1e-3 * if_mv;
    end

    comparator_model comparator (
        .strobe          (strobe),
        .rst_n           (cal_rst_n),
        .in_mv           (if_mv),
        .trip_mv         (trip_mv),
        .cmp             (cmp)
    );

endmodule
