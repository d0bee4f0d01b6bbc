// Real-number model of the Raife amplifier: input network, OTA, bias and CMFB.
//
// The model advances in fixed steps of step_ns. In each step the differential path runs
// through the input high-pass (the pseudo-resistors against Cf), the mid-band gain, the
// closed-loop low-pass pole with the OTA's slew limit, and a clip at the output swing.
// The output common mode follows its own small state machine: clamped at vcm in
// power-down, the dip and recovery at bias start, and the small steps when the CM sense
// node and the amplifier are released. Every figure is a plusarg, set by the model bench
// from block simulations at the corner; the defaults only let the model run alone.

`timescale 1ns / 1ps

module raife_amp (
    input  real  elp,
    input  real  eln,
    input  real  vcm,
    input  logic bias_en,
    input  logic cm_rst,
    input  logic amp_rst,
    output real  outp,
    output real  outn
);

    // Figures of the circuit, overridden by plusargs of the same name. The defaults are the
    // model bench's figures at tt on the extracted core, rounded.
    real gain_db       = 39.9;     // mid-band gain at 100 Hz
    real gain_sign     = 1.0;      // -1 where outp - outn is inverted against elp - eln
    real hp_hz         = 1.6e-3;   // high-pass corner, pseudo-resistors against Cf
    real lp_hz         = 76.0e3;   // closed-loop low-pass pole
    real slew_v_per_us = 1.0;      // differential output slew rate
    real sat_pos_v     = 1.36;     // differential output limits
    real sat_neg_v     = -1.36;
    real dm_reset_v    = 0.0;      // differential output while reset holds (stored offset)
    real dm_step_v     = -77e-6;   // differential step at amp_rst release, kept on Cf
    real dm_run_v      = 0.0;      // differential output in the run op, reached over 1 / hp_hz
    real cm_delay_us   = 1.5;      // bias_en to the start of the CM dip
    real cm_peak_us    = 4.1;      // bias_en to the CM extreme
    real cm_peak_v     = -0.67;    // CM error at the extreme
    real cm_band_us    = 16.0;     // bias_en to the CM error within 10 mV for good
    real cm_reset_v    = -0.3e-3;  // CM error while reset holds, after the dip
    real cm_hold_v     = -0.3e-3;  // CM error with cm_rst released, amp_rst still high
    real cm_run_v      = -0.3e-3;  // CM error after release
    real noise_uvrms   = 0.0;      // input-referred, 1 to 500 Hz, from .noise; 0 turns it off
    real step_ns       = 100.0;    // model time step
    integer seed       = 1;

    localparam real BAND_V = 10e-3;
    localparam real PI = 3.14159265358979;

    // State
    real vd_in, vd_hp, vd_out, cap_v, offset_v, target_v, step_v;
    real cm_err;
    real t_bias;
    real tau_cm;
    real noise_sigma, noise_v;
    integer noise_seed;
    logic cm_released, released;

    function automatic real arg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) begin
            $display("raife_amp: %s = %g", name, value);
            return value;
        end
        $display("raife_amp: %s = %g (default)", name, fallback);
        return fallback;
    endfunction

    // Seconds of model time
    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    // Gaussian sample by Box-Muller from the seeded generator
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(noise_seed) & 32'h7fffffff) + 0.0) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // CM error after bias start: a ramp from the band edge to the extreme, then an
    // exponential recovery towards cm_reset_v that enters the band at cm_band_us. The
    // same CMFB time constant carries the small steps at the cm_rst and amp_rst releases.
    function automatic real cm_after_bias(input real since_us);
        real ramp;
        if (since_us < cm_delay_us)
            return 0.0;
        if (since_us < cm_peak_us) begin
            ramp = (since_us - cm_delay_us) / (cm_peak_us - cm_delay_us);
            return (cm_peak_v > 0.0 ? BAND_V : -BAND_V) * (1.0 - ramp) + cm_peak_v * ramp;
        end
        return cm_reset_v + (cm_peak_v - cm_reset_v) * $exp(-(since_us - cm_peak_us) / tau_cm);
    endfunction

    initial begin
        real edge_v;
        integer seed_arg;
        gain_db       = arg("gain_db", gain_db);
        gain_sign     = arg("gain_sign", gain_sign);
        hp_hz         = arg("hp_hz", hp_hz);
        lp_hz         = arg("lp_hz", lp_hz);
        slew_v_per_us = arg("slew_v_per_us", slew_v_per_us);
        sat_pos_v     = arg("sat_pos_v", sat_pos_v);
        sat_neg_v     = arg("sat_neg_v", sat_neg_v);
        dm_reset_v    = arg("dm_reset_v", dm_reset_v);
        dm_step_v     = arg("dm_step_v", dm_step_v);
        dm_run_v      = arg("dm_run_v", dm_run_v);
        cm_delay_us   = arg("cm_delay_us", cm_delay_us);
        cm_peak_us    = arg("cm_peak_us", cm_peak_us);
        cm_peak_v     = arg("cm_peak_v", cm_peak_v);
        cm_band_us    = arg("cm_band_us", cm_band_us);
        cm_reset_v    = arg("cm_reset_v", cm_reset_v);
        cm_hold_v     = arg("cm_hold_v", cm_hold_v);
        cm_run_v      = arg("cm_run_v", cm_run_v);
        noise_uvrms   = arg("noise_uvrms", noise_uvrms);
        step_ns       = arg("step_ns", step_ns);
        if ($value$plusargs("seed=%d", seed_arg)) seed = seed_arg;
        noise_seed = seed;

        if (cm_peak_us <= cm_delay_us || cm_band_us <= cm_peak_us || step_ns <= 0.0
            || hp_hz <= 0.0 || lp_hz <= 0.0 || slew_v_per_us <= 0.0 || sat_pos_v <= sat_neg_v) begin
            $display("raife_amp: error: inconsistent figures");
            $fatal(1);
        end

        // Recovery constant that puts the CM error on the band edge at cm_band_us
        edge_v = (cm_peak_v > 0.0 ? BAND_V : -BAND_V) - cm_reset_v;
        if ((cm_peak_v - cm_reset_v) / edge_v <= 1.0) begin
            $display("raife_amp: error: the CM extreme lies inside the band");
            $fatal(1);
        end
        tau_cm = (cm_band_us - cm_peak_us) / $ln((cm_peak_v - cm_reset_v) / edge_v);

        // White input noise whose share from 1 to 500 Hz is noise_uvrms. ngspice's devices
        // are silent in transient, so this is an estimate from .noise, not a simulation.
        noise_sigma = noise_uvrms * 1e-6 * $sqrt(0.5e9 / step_ns / 499.0);
        if (noise_uvrms > 0.0)
            $display("raife_amp: input noise is an estimate, white at %g uVrms from 1 to 500 Hz", noise_uvrms);

        vd_out = 0.0;
        cap_v = 0.0;
        offset_v = 0.0;
        cm_err = 0.0;
        cm_released = 1'b0;
        released = 1'b0;
    end

    // Control edges
    always @(posedge bias_en) t_bias = now_s();
    always @(negedge cm_rst) if (bias_en) cm_released = 1'b1;
    always @(negedge amp_rst) if (bias_en) begin
        released = 1'b1;
        offset_v = dm_reset_v + dm_step_v;
    end
    always @(negedge bias_en or posedge amp_rst) begin
        released = 1'b0;
        if (!bias_en) cm_released = 1'b0;
    end
    always @(posedge cm_rst) cm_released = 1'b0;

    // One step of the equations, once the figures are read
    initial begin
        #0;
        forever begin
            #(step_ns);
            advance();
        end
    end

    task automatic advance();
        real dt, k_hp, k_lp, k_cm, slew_step;
        dt = step_ns * 1e-9;
        k_hp = 1.0 - $exp(-2.0 * PI * hp_hz * dt);
        k_lp = 1.0 - $exp(-2.0 * PI * lp_hz * dt);
        k_cm = 1.0 - $exp(-dt / (tau_cm * 1e-6));
        slew_step = slew_v_per_us * 1e6 * dt;

        noise_v = noise_sigma > 0.0 ? noise_sigma * gaussian() : 0.0;
        vd_in = elp - eln + noise_v;

        if (!bias_en) begin
            // power-down: clamps at vcm, inputs caps charged to the electrodes
            cap_v = vd_in;
            vd_out = 0.0;
            cm_err = 0.0;
        end else if (!released) begin
            // reset: each side follows, Cin tracks the input
            cap_v = vd_in;
            vd_out = dm_reset_v;
            if (!cm_released)
                cm_err = cm_after_bias((now_s() - t_bias) * 1e6);
            else
                cm_err = cm_err + (cm_hold_v - cm_err) * k_cm;
        end else begin
            // run: high-pass, gain, low-pass with slew limit, clip
            cap_v = cap_v + (vd_in - cap_v) * k_hp;
            vd_hp = vd_in - cap_v;
            offset_v = offset_v + (dm_run_v - offset_v) * k_hp;
            target_v = gain_sign * (10.0 ** (gain_db / 20.0)) * vd_hp + offset_v;
            step_v = (target_v - vd_out) * k_lp;
            if (step_v > slew_step) step_v = slew_step;
            if (step_v < -slew_step) step_v = -slew_step;
            vd_out = vd_out + step_v;
            if (vd_out > sat_pos_v) vd_out = sat_pos_v;
            if (vd_out < sat_neg_v) vd_out = sat_neg_v;
            cm_err = cm_err + (cm_run_v - cm_err) * k_cm;
        end

        outp = vcm + cm_err + 0.5 * vd_out;
        outn = vcm + cm_err - 0.5 * vd_out;
    endtask

endmodule
