// sawdem model runs
`timescale 1ns / 1ps

module sawdem_model_run;

    real        source_pk;
    logic       rst_n;
    logic       manual;
    logic [4:0] manual_trim;
    logic       manual_hold;
    logic       manual_hyst_en;
    logic       data;
    logic       clk;
    logic [4:0] trim;
    logic       hold;
    logic       hyst_en;
    logic       cal_done;

    sawdem_model model (
        .source_pk      (source_pk),
        .rst_n          (rst_n),
        .manual         (manual),
        .manual_trim    (manual_trim),
        .manual_hold    (manual_hold),
        .manual_hyst_en (manual_hyst_en),
        .data           (data),
        .clk            (clk),
        .trim           (trim),
        .hold           (hold),
        .hyst_en        (hyst_en),
        .cal_done       (cal_done)
    );

    // Read a setting, or take its default
    function automatic real setting(input string name, input real typical);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) begin
            return value;
        end
        return typical;
    endfunction

    string mode;
    string pattern;
    real   vin_pk   = setting("vin_pk", 1.0);
    real   depth    = setting("depth", 0.2);
    real   rate_bps = setting("rate_bps", 250e3);
    real   late_us  = setting("late_us", 0.0);
    real   low_pk;

    // Event times, negative until seen
    real   fall_ns = -1.0;
    real   rise_ns = -1.0;
    real   release_ns = -1.0;
    real   done_ns = -1.0;

    real   edge_hold_ns = setting("hold_us", 2.0) * 1e3;
    real   edge_set_ns  = setting("set_us", 3.0) * 1e3;
    real   edge_fall_ns = setting("fall_us", 7.0) * 1e3;
    real   edge_rise_ns = setting("rise_us", 12.5) * 1e3;
    real   edge_stop_ns = setting("stop_us", 15.0) * 1e3;
    localparam real RELEASE_NS = 6000.0;
    localparam real LEAD_NS = 12000.0;
    real   sample_delay_ns = setting("sample_delay_ns", 500.0);
    localparam int  IDLE_CHIPS = 4;

    always @(negedge data) begin
        if (mode == "edge" && fall_ns < 0.0 && $realtime > edge_fall_ns && $realtime < edge_rise_ns) begin
            fall_ns = $realtime - edge_fall_ns;
        end
    end

    always @(posedge data) begin
        if (mode == "edge" && rise_ns < 0.0 && $realtime > edge_rise_ns) begin
            rise_ns = $realtime - edge_rise_ns;
        end
    end

    always @(posedge cal_done) begin
        if (done_ns < 0.0 && release_ns >= 0.0) begin
            done_ns = $realtime;
        end
    end

    // Envelope steps with the trim at mid-code
    task automatic run_edge();
        // Drive the pads from the 50 ohm source alone
        model.coil_q = 0.0;

        manual = 1'b1;
        manual_trim = 5'd16;
        manual_hold = 1'b1;
        manual_hyst_en = 1'b1;
        rst_n = 1'b0;
        source_pk = low_pk;
        if (!(edge_hold_ns < edge_set_ns && edge_set_ns < edge_fall_ns && edge_fall_ns < edge_rise_ns
              && edge_rise_ns < edge_stop_ns)) begin
            $fatal(1, "edge: the step times must rise from hold_us to stop_us");
        end
        #(edge_hold_ns) manual_hold = 1'b0;
        #(edge_set_ns - edge_hold_ns) source_pk = vin_pk;
        #(edge_fall_ns - edge_set_ns) source_pk = low_pk;
        #(edge_rise_ns - edge_fall_ns) source_pk = vin_pk;
        #(edge_stop_ns - edge_rise_ns);

        if (fall_ns >= 0.0) $display("fall_ns = %0.6g", fall_ns);
        if (rise_ns >= 0.0) $display("rise_ns = %0.6g", rise_ns);
        if (fall_ns < 0.0 || rise_ns < 0.0) begin
            $fatal(1, "edge: data did not %s after its step", fall_ns < 0.0 ? "fall" : "rise");
        end
        $display("delay_ns = %0.6g", fall_ns > rise_ns ? fall_ns : rise_ns);
        $display("asymmetry_ns = %0.6g", fall_ns > rise_ns ? fall_ns - rise_ns : rise_ns - fall_ns);
    endtask

    // Build the chip list of a pattern
    task automatic make_chips(output int chips[$]);
        int count;
        int seed;
        string given;
        logic [6:0] shift;
        logic bit_value;
        chips = {};
        if (pattern == "locked") begin
            chips = {1, 0, 0, 1, 0, 1, 1, 0};
        end else if (pattern == "given") begin
            // Take the chips as a string of 0 and 1, first chip first
            if (!$value$plusargs("chip_list=%s", given) || given.len() == 0) begin
                $fatal(1, "given: give the chips as +chip_list=0110...");
            end
            for (int index = 0; index < given.len(); index++) begin
                if (given[index] == "0") chips.push_back(0);
                else if (given[index] == "1") chips.push_back(1);
                else $fatal(1, "given: chip %0d of '%s' is neither 0 nor 1", index, given);
            end
        end else if (pattern == "prbs") begin
            if (!$value$plusargs("chips=%d", count)) count = 64;
            if (!$value$plusargs("seed=%d", seed)) seed = 1;
            if (count <= 0 || count % 2 != 0) $fatal(1, "prbs: chips must be even and positive, not %0d", count);
            shift = seed[6:0];
            if (shift == 7'd0) $fatal(1, "prbs: seed must be non-zero in its low 7 bits, not %0d", seed);

            // Manchester code each bit of x^7 + x^6 + 1
            repeat (count / 2) begin
                bit_value = shift[6];
                shift = {shift[5:0], shift[6] ^ shift[5]};
                chips.push_back(bit_value ? 1 : 0);
                chips.push_back(bit_value ? 0 : 1);
            end
        end else begin
            $fatal(1, "unknown pattern '%s'", pattern);
        end
    endtask

    // Calibrate, then send a chip pattern and sample data
    task automatic run_decode();
        int chips[$];
        int errors;
        real chip_ns;
        real carrier_ns;
        real start_ns;
        if (!$value$plusargs("pattern=%s", pattern)) pattern = "locked";
        if (rate_bps <= 0.0) $fatal(1, "decode: rate_bps must be positive");
        make_chips(chips);
        chip_ns = 1e9 / (2.0 * rate_bps);
        carrier_ns = late_us * 1e3;

        // Lead the pattern from reset release, or from a carrier that starts later
        start_ns = (carrier_ns > RELEASE_NS ? carrier_ns : RELEASE_NS) + LEAD_NS;
        manual = 1'b0;
        manual_trim = 5'd16;
        manual_hold = 1'b0;
        manual_hyst_en = 1'b1;
        rst_n = 1'b0;
        source_pk = carrier_ns > 0.0 ? 0.0 : vin_pk;
        errors = 0;

        fork
            if (carrier_ns > 0.0) begin
                #(carrier_ns) source_pk = vin_pk;
            end
            begin
                #(RELEASE_NS) rst_n = 1'b1;
                release_ns = $realtime;
            end

            // Send the chips, then idle
            begin
                #(start_ns);
                foreach (chips[index]) begin
                    source_pk = chips[index] == 1 ? vin_pk : low_pk;
                    #(chip_ns);
                end
                source_pk = vin_pk;
                #(IDLE_CHIPS * chip_ns);
            end

            // Sample each chip after its centre
            begin
                #(start_ns + chip_ns / 2.0 + sample_delay_ns);
                foreach (chips[index]) begin
                    if (data != (chips[index] == 1)) errors++;
                    #(chip_ns);
                end
            end
        join

        if (done_ns < 0.0) begin
            $fatal(1, "decode: cal_done never rose");
        end
        $display("cal_time_us = %0.6g", (done_ns - release_ns) / 1e3);
        $display("code = %0d", trim);
        $display("chip_errors = %0d", errors);
        $display("chips = %0d", chips.size());
    endtask

    // Write the inner nodes every 10 ns when asked
    string trace_file;
    int    trace;
    initial begin
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace = $fopen(trace_file, "w");
            if (trace == 0) $fatal(1, "cannot write %s", trace_file);
            $fdisplay(trace, "time pad hold env hp data");
            forever begin
                #10.0;
                $fdisplay(trace, "%0.6e %0.6e %0.6e %0.6e %0.6e %0d", $realtime * 1e-9, model.pad_pk, model.peak,
                          model.env, model.hp, data);
            end
        end
    end

    initial begin
        low_pk = vin_pk * (1.0 - depth) / (1.0 + depth);
        if (!$value$plusargs("mode=%s", mode)) mode = "";
        if (mode == "edge") begin
            run_edge();
        end else if (mode == "decode") begin
            run_decode();
        end else begin
            $fatal(1, "give +mode=edge or +mode=decode, not '%s'", mode);
        end
        if (trace != 0) $fclose(trace);
        $finish;
    end

endmodule
