// sawdem real-number model
`timescale 1ns / 1ps

module sawdem_model (
    input  real        source_pk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic [4:0] manual_trim,
    input  logic       manual_hold,
    input  logic       manual_hyst_en,
    output logic       data,
    output logic       clk,
    output logic [4:0] trim,
    output logic       hold,
    output logic       hyst_en,
    output logic       cal_done
);

    localparam real PI = 3.141592653589793;

    // Read a setting, or take its typical value
    function automatic real setting(input string name, input real typical);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) begin
            return value;
        end
        return typical;
    endfunction

    // Settings, in the units of their names
    real dt_ns            = setting("dt_ns", 0.5);
    real fc_hz            = setting("fc_hz", 20e6);
    real coil_q           = setting("coil_q", 30.0);
    real vdd              = setting("vdd", 1.8);
    real atten_gain       = setting("atten_gain", 0.135);
    real peak_gain        = setting("peak_gain", 0.68);
    real peak_offset_v    = setting("peak_offset_v", 0.35);
    real peak_charge_ns   = setting("peak_charge_ns", 10.0);
    real peak_bleed_us    = setting("peak_bleed_us", 0.5);
    real ripple_mv        = setting("ripple_mv", 1.0);
    real lp1_ns           = setting("lp1_ns", 80.0);
    real lp2_ns           = setting("lp2_ns", 75.0);
    real peak_cap_ratio   = setting("peak_cap_ratio", 2.0);
    real lp_cap_ratio     = setting("lp_cap_ratio", 1.0);
    real hp_gain          = setting("hp_gain", 4.0);
    real hp_us            = setting("hp_us", 2.5);
    real hp_band_mhz      = setting("hp_band_mhz", 4.0);
    real hp_offset_mv     = setting("hp_offset_mv", 0.0);
    real hp_headroom_v    = setting("hp_headroom_v", 0.25);
    real hp_floor_v       = setting("hp_floor_v", 0.15);
    real hyst_mv          = setting("hyst_mv", 10.0);
    real offset_mv        = setting("offset_mv", 0.0);
    real search_offset_mv = setting("search_offset_mv", 0.0);
    real lsb_mv           = setting("lsb_mv", 0.83);
    real search_gain      = setting("search_gain", 0.5);
    real comp_charge_mvns = setting("comp_charge_mvns", 420.0);
    real comp_power       = setting("comp_power", 0.66);
    real comp_delay_ns    = setting("comp_delay_ns", 0.0);
    real clock_duty       = setting("clock_duty", 0.5);
    real clock_min_v      = setting("clock_min_v", 0.3);

    // State, in volts and seconds
    real now;
    real dt;
    real pad_pk;
    real carrier_pk;
    real peak;
    real rippled;
    real middle;
    real env;
    real env_slope;
    real vref;
    real highpassed;
    real hp;
    real charge;
    logic decision;
    logic [4:0] logic_trim;
    logic logic_hold;
    logic logic_hyst_en;

    // Decisions on their way to the output
    realtime pending_time[$];
    logic    pending_value[$];

    // Trim logic on the squared carrier
    sawdem_cal logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .tx       (1'b0),
        .comp_out (data),
        .trim     (logic_trim),
        .hold     (logic_hold),
        .hyst_en  (logic_hyst_en),
        .cal_done (cal_done)
    );

    assign trim    = manual ? manual_trim : logic_trim;
    assign hold    = manual ? manual_hold : logic_hold;
    assign hyst_en = manual ? manual_hyst_en : logic_hyst_en;

    function automatic real fraction(input real value);
        return value - $floor(value);
    endfunction

    // Hold level that the detector settles to at a pad amplitude
    function automatic real peak_settled(input real amplitude);
        real target;
        target = peak_offset_v + peak_gain * atten_gain * amplitude;
        if (target <= 0.0) begin
            return 0.0;
        end
        return target * peak_bleed_us * 1e3 / (peak_bleed_us * 1e3 + peak_charge_ns);
    endfunction

    // Start at rest
    task automatic settle();
        pad_pk = source_pk;
        carrier_pk = atten_gain * pad_pk;
        peak = peak_settled(pad_pk);
        rippled = peak;
        middle = peak;
        env = peak;
        env_slope = 0.0;
        vref = vdd / 2.0;
        highpassed = 0.0;
        hp = vref + hp_offset_mv * 1e-3;
        charge = 0.0;
        decision = 1'b1;
        data = 1'b1;
        clk = 1'b0;
    endtask

    // Coil and attenuator
    task automatic step_pads();
        real tau_coil;
        if (coil_q > 0.0) begin
            tau_coil = coil_q / (PI * fc_hz);
            pad_pk = pad_pk + dt * (source_pk - pad_pk) / tau_coil;
        end else begin
            pad_pk = source_pk;
        end
        carrier_pk = atten_gain * pad_pk;
    endtask

    // Full-wave peak detector with its bleed
    //
    // The first low-pass section draws its current from the hold capacitor, so
    // the bleed discharges the whole ladder and not the hold node alone.
    task automatic step_peak();
        real tau_charge;
        real tau_bleed;
        real headroom;
        real ladder;
        tau_charge = peak_charge_ns * 1e-9;
        tau_bleed = peak_bleed_us * 1e-6;
        headroom = peak_offset_v + peak_gain * carrier_pk - peak;
        if (headroom < 0.0) begin
            headroom = 0.0;
        end
        ladder = (peak - middle) / (lp1_ns * 1e-9 * peak_cap_ratio);
        peak = peak + dt * (headroom / tau_charge - peak / tau_bleed - ladder);
        rippled = peak + ripple_mv * 1e-3 * (0.5 - fraction(2.0 * fc_hz * now));
    endtask

    // Two low-pass sections as an RC ladder
    //
    // lp1_ns and lp2_ns are each section's resistor times its own capacitor;
    // the cap ratios are the hold capacitor and Cin over the mid capacitor.
    // Cin ends on the OTA's summing node, which stays at vref.
    task automatic step_filters();
        middle = middle + dt * ((rippled - middle) / (lp1_ns * 1e-9)
                                - lp_cap_ratio * (middle - env) / (lp2_ns * 1e-9));
        env_slope = (middle - env) / (lp2_ns * 1e-9);
        env = env + dt * env_slope;
    endtask

    // Inverting high-pass amplifier
    //
    // hp = vref + offset - gain * (env through one high-pass pole, Rf Cf),
    // through the OTA's closed-loop band and clipped at its output limits.
    // Hold shorts Cf and Rf, which clears the high-pass state.
    task automatic step_amplifier();
        real target;
        real band_s;
        real high;
        if (hold) begin
            highpassed = 0.0;
        end else begin
            highpassed = highpassed + dt * (env_slope - highpassed / (hp_us * 1e-6));
        end
        target = vref + hp_offset_mv * 1e-3 - hp_gain * highpassed;
        band_s = 1.0 / (2.0 * PI * hp_band_mhz * 1e6);
        hp = hp + (target - hp) * (1.0 - $exp(-dt / band_s));
        high = vdd - hp_headroom_v;
        hp = hp > high ? high : (hp < hp_floor_v ? hp_floor_v : hp);
    endtask

    // Comparator with hysteresis and trim, on vref less hp
    //
    // While hold is asserted hp rests at vref plus the OTA's offset, and the
    // first stage's level against the trimmed search threshold decides, so
    // the search nulls both offsets. Otherwise the output turns once the
    // overdrive past the active threshold, in mV raised to comp_power, has
    // integrated to comp_charge_mvns. A step then takes comp_charge_mvns over
    // overdrive to the comp_power, which follows the transistors from 3 to
    // 40 mV where a plain integral of the overdrive does not.
    task automatic step_comparator();
        real trim_mv;
        real input_mv;
        real threshold;
        real level;
        real overdrive;
        logic next;
        trim_mv = (real'(trim) - 16.0) * lsb_mv;
        input_mv = (vref - hp) * 1e3;
        next = decision;
        if (hold) begin
            threshold = search_offset_mv - trim_mv;
            level = vdd / 2.0 + search_gain * (input_mv - threshold);
            level = level < 0.0 ? 0.0 : (level > vdd ? vdd : level);
            next = level > vdd / 2.0;
            charge = 0.0;
        end else begin
            threshold = offset_mv - trim_mv;
            if (hyst_en) begin
                threshold = decision ? threshold - hyst_mv / 2.0 : threshold + hyst_mv / 2.0;
            end
            overdrive = decision ? threshold - input_mv : input_mv - threshold;
            if (overdrive > 0.0) begin
                charge = charge + $pow(overdrive, comp_power) * dt_ns;
            end else begin
                charge = 0.0;
            end
            if (charge >= comp_charge_mvns) begin
                next = !decision;
                charge = 0.0;
            end
        end

        // Delay the decision to the output
        if (next != decision) begin
            decision = next;
            pending_time.push_back($realtime + comp_delay_ns);
            pending_value.push_back(next);
        end
        while (pending_time.size() > 0 && pending_time[0] <= $realtime) begin
            data = pending_value.pop_front();
            void'(pending_time.pop_front());
        end
    endtask

    // Carrier squarer
    task automatic step_clock();
        clk = pad_pk >= clock_min_v && fraction(fc_hz * now) < clock_duty;
    endtask

    // Step the analog path
    //
    // The build leaves out zero-delay scheduling for speed, so the step must
    // stay positive.
    initial begin
        if (dt_ns <= 0.0) $fatal(1, "dt_ns must be positive, not %g", dt_ns);
        #(dt_ns);
        settle();
        forever begin
            now = $realtime * 1e-9;
            dt = dt_ns * 1e-9;
            step_pads();
            step_peak();
            step_filters();
            step_amplifier();
            step_comparator();
            step_clock();
            #(dt_ns);
        end
    end

endmodule
