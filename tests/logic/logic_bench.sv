// Trim logic bench on the sawdem model
`timescale 1ns / 1ps

module logic_bench;

    localparam real DEPTH = 0.2;
    localparam real CHIP_NS = 2000.0;
    localparam real SAMPLE_DELAY_NS = 500.0;
    localparam real CAL_LIMIT_NS = 10000.0;
    localparam real TIMEOUT_NS = 20000.0;
    localparam real FAST_HZ = 40e6;
    localparam real MESSAGE_GAP_NS = 4000.0;
    localparam real TX_DROP = 0.1;
    localparam real UPSET_LSB = 12.0;

    real        source_pk;
    logic       rst_n;
    logic       tx;
    logic       data;
    logic       clk;
    logic [4:0] trim;
    logic       hold;
    logic       hyst_en;
    logic       cal_done;
    logic [4:0] cal_trim;
    logic       cal_hold;
    logic       cal_hyst_en;

    // Logic under test
    // The model's own sawdem_cal has tx tied low, so the model is driven by
    // hand from this copy, whose tx the bench controls.
    sawdem_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tx       (tx),
        .comp_out (data),
        .trim     (cal_trim),
        .hold     (cal_hold),
        .hyst_en  (cal_hyst_en),
        .cal_done (cal_done)
    );

    sawdem_model model (
        .source_pk      (source_pk),
        .rst_n          (rst_n),
        .manual         (1'b1),
        .manual_trim    (cal_trim),
        .manual_hold    (cal_hold),
        .manual_hyst_en (cal_hyst_en),
        .data           (data),
        .clk            (clk),
        .trim           (trim),
        .hold           (hold),
        .hyst_en        (hyst_en),
        .cal_done       ()
    );

    int  failures = 0;
    int  checks = 0;
    real vin_pk = 1.0;
    real low_pk = vin_pk * (1.0 - DEPTH) / (1.0 + DEPTH);

    task automatic check(input string what, input logic condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("  FAIL %s at %0.3f us: trim %0d hold %b hyst_en %b cal_done %b data %b",
                     what, $realtime / 1e3, trim, hold, hyst_en, cal_done, data);
        end
    endtask

    // Count clock edges and time the start and end of the search
    int  clock_edges = 0;
    real done_at = -1.0;
    real hold_at = -1.0;

    always @(posedge clk) clock_edges++;

    always @(posedge cal_done) begin
        if (done_at < 0.0) done_at = $realtime;
    end

    always @(posedge hold) begin
        if (hold_at < 0.0) hold_at = $realtime;
    end

    // Watch the sequence between clock edges
    //
    // Code 31 with hold and no hysteresis can also be the last search trial,
    // so only the latch phase is timed exactly.
    int push_clocks;
    int latch_clocks;
    int sequence_errors;

    always @(negedge clk) begin
        if (hold && trim != 5'd31 && hyst_en) sequence_errors++;
        if (cal_done && (hold || !hyst_en)) sequence_errors++;
        if (hold && trim == 5'd31 && !hyst_en) push_clocks++;
        if (hold && trim == 5'd31 && hyst_en) latch_clocks++;
    end

    function automatic logic reset_outputs();
        return trim == 5'd16 && !hold && hyst_en && !cal_done;
    endfunction

    // Count clocks off the reset values while the search must wait
    logic waiting = 1'b0;
    int   wait_errors;

    always @(negedge clk) begin
        if (waiting && !reset_outputs()) wait_errors++;
    end

    // Count clocks that leave the trim once calibrated
    logic       keeping = 1'b0;
    logic [4:0] kept_code;
    int         keep_errors;

    always @(negedge clk) begin
        if (keeping && !(trim == kept_code && cal_done && !hold && hyst_en)) keep_errors++;
    end

    function automatic real period_ns();
        return 1e9 / model.fc_hz;
    endfunction

    function automatic int expected_code(input real offset_lsb);
        real code;
        code = $floor(16.0 + offset_lsb + 0.5);
        if (code < 0.0) return 0;
        if (code > 31.0) return 31;
        return $rtoi(code);
    endfunction

    function automatic int distance(input int a, input int b);
        return a > b ? a - b : b - a;
    endfunction

    // Set the comparator offset, the same in search and in use
    real offset_now_lsb = 0.0;

    task automatic set_offset(input real offset_lsb);
        offset_now_lsb = offset_lsb;
        model.search_offset_mv = offset_lsb * model.lsb_mv;
        model.offset_mv = offset_lsb * model.lsb_mv;
    endtask

    // Start the transmitter
    // Its own modulation lowers the pad amplitude and upsets the search
    // comparator, so a search that ran on would end at a wrong code.
    task automatic start_transmit();
        tx = 1'b1;
        source_pk = vin_pk * (1.0 - TX_DROP);
        model.search_offset_mv = (offset_now_lsb + UPSET_LSB) * model.lsb_mv;
    endtask

    task automatic stop_transmit();
        tx = 1'b0;
        source_pk = vin_pk;
        model.search_offset_mv = offset_now_lsb * model.lsb_mv;
    endtask

    // Assert reset for a while and check the outputs meanwhile
    task automatic hold_reset(input string name, input real length_ns);
        rst_n = 1'b0;
        #1.0;
        check({name, ": outputs at reset values"}, reset_outputs());
        #(length_ns - 1.0);
        check({name, ": outputs stay at reset values"}, reset_outputs());
    endtask

    // Clear the search counters
    task automatic watch_search();
        push_clocks = 0;
        latch_clocks = 0;
        sequence_errors = 0;
        done_at = -1.0;
        hold_at = -1.0;
    endtask

    // Release reset and start watching
    task automatic release_reset(output real released);
        watch_search();
        rst_n = 1'b1;
        released = $realtime;
    endtask

    // Wait for cal_done and check the search that led to it
    task automatic finish_search(input string name, input real offset_lsb, input real from_ns);
        int  expected;
        int  code;
        real took_ns;
        while (done_at < 0.0 && $realtime - from_ns < TIMEOUT_NS) #50.0;
        expected = expected_code(offset_lsb);
        code = int'(trim);
        took_ns = done_at - from_ns;
        if (done_at < 0.0) begin
            $display("%s: no cal_done within %0.1f us", name, TIMEOUT_NS / 1e3);
            check({name, ": search ends"}, 1'b0);
            return;
        end
        $display("%s: code %0d (expected %0d) after %0.2f us", name, code, expected, took_ns / 1e3);
        check({name, ": search ends within 10 us"}, took_ns <= CAL_LIMIT_NS);
        if (offset_lsb > 16.5 || offset_lsb < -16.5) begin
            check({name, ": out of range ends at the end code"}, code == expected);
        end else begin
            check({name, ": code within 1 LSB"}, distance(code, expected) <= 1);
        end
        check({name, ": hysteresis off while searching"}, sequence_errors == 0);
        check({name, ": pushed to code 31 before release"}, push_clocks >= 16);
        check({name, ": latched for one tick at code 31"}, latch_clocks == 16);

        // Hold the result and the idle level
        repeat (64) @(posedge clk);
        check({name, ": code and cal_done held"}, cal_done && trim == code[4:0] && !hold && hyst_en);
        // Code 31 lifts data before release only below an offset of 15 LSB
        if (offset_lsb < 15.0 && offset_lsb >= -16.0) begin
            check({name, ": data high on the idle carrier"}, data == 1'b1);
        end
    endtask

    // Trim one offset from a fresh reset
    // With tx low the search starts on the third clock edge after release.
    task automatic calibrate(input string name, input real offset_lsb);
        real released;
        set_offset(offset_lsb);
        hold_reset(name, 1000.0);
        release_reset(released);
        finish_search(name, offset_lsb, released);
        check({name, ": search starts within 3 clocks of release"},
              hold_at >= released && hold_at - released <= 3.0 * period_ns() + 1.0);
    endtask

    // Assert reset partway through a search, then trim another offset
    task automatic restart(input string name, input real first_lsb, input real second_lsb);
        real released;
        set_offset(first_lsb);
        hold_reset(name, 1000.0);
        release_reset(released);
        #3000.0;
        check({name, ": searching when reset is asserted"}, hold && !cal_done);
        set_offset(second_lsb);
        hold_reset(name, 500.0);
        release_reset(released);
        finish_search(name, second_lsb, released);
    endtask

    // Release reset with no carrier, then start the carrier
    task automatic late_carrier(input string name, input real offset_lsb);
        real released;
        real started;
        int  edges;
        logic still;
        set_offset(offset_lsb);
        rst_n = 1'b0;
        source_pk = 0.0;
        #5000.0;
        edges = clock_edges;
        release_reset(released);

        // No clock, no progress
        still = 1'b1;
        repeat (200) begin
            #50.0;
            if (!reset_outputs()) still = 1'b0;
        end
        $display("%s: %0d clock edges in %0.1f us without a carrier", name, clock_edges - edges,
                 ($realtime - released) / 1e3);
        check({name, ": no clock without a carrier"}, clock_edges == edges);
        check({name, ": no progress without a clock"}, still);

        source_pk = vin_pk;
        started = $realtime;
        finish_search(name, offset_lsb, started);
    endtask

    // Send chips and count the wrong ones, sampled after each centre
    task automatic send(input string name, input int chips[$]);
        int errors;
        errors = 0;
        #(4.0 * CHIP_NS);
        foreach (chips[index]) begin
            source_pk = chips[index] == 1 ? vin_pk : low_pk;
            #(CHIP_NS / 2.0 + SAMPLE_DELAY_NS);
            if (data != (chips[index] == 1)) errors++;
            #(CHIP_NS / 2.0 - SAMPLE_DELAY_NS);
        end
        source_pk = vin_pk;
        #(4.0 * CHIP_NS);
        $display("%s: %0d chip errors in %0d chips", name, errors, chips.size());
        check({name, ": no chip errors"}, errors == 0);
    endtask

    // Manchester chips of x^7 + x^6 + 1
    function automatic void prbs(input logic [6:0] seed, input int bits, output int chips[$]);
        logic [6:0] shift;
        chips = {};
        shift = seed;
        repeat (bits) begin
            chips.push_back(shift[6] ? 1 : 0);
            chips.push_back(shift[6] ? 0 : 1);
            shift = {shift[5:0], shift[6] ^ shift[5]};
        end
    endfunction

    // Trim, then decode the locked pattern and a PRBS
    task automatic decode(input string name, input real offset_lsb, input logic [6:0] seed);
        int chips[$];
        calibrate(name, offset_lsb);
        send({name, ", bits 1 0 0 1"}, '{1, 0, 0, 1, 0, 1, 1, 0});
        prbs(seed, 32, chips);
        send({name, ", PRBS"}, chips);
    endtask

    // Wait out the message, then check a full search from the start state
    // The wait is 10 ticks at most inside a message, so no search may start
    // within 4 us of tx falling at 40 MHz, and one must start within one more
    // tick and the synchroniser's clocks.
    task automatic await_search(input string name, input real offset_lsb);
        real fell;
        real latest;
        fell = $realtime;
        latest = fell + MESSAGE_GAP_NS + 21.0 * period_ns();
        watch_search();
        #(MESSAGE_GAP_NS);
        waiting = 1'b0;
        check({name, ": reset values while transmitting and 4 us after"}, wait_errors == 0);
        while (hold_at < 0.0 && $realtime < latest) #5.0;
        if (hold_at < 0.0) begin
            $display("%s: no search within %0.2f us of tx falling", name, (latest - fell) / 1e3);
            check({name, ": search starts after the message"}, 1'b0);
            return;
        end
        $display("%s: search starts %0.2f us after tx falls", name, (hold_at - fell) / 1e3);
        finish_search(name, offset_lsb, hold_at);
    endtask

    // Start transmitting and check the start state within 4 clocks
    task automatic interrupt(input string name);
        start_transmit();
        #(4.0 * period_ns());
        check({name, ": start state within 4 clocks of tx"}, reset_outputs());
        wait_errors = 0;
        waiting = 1'b1;
    endtask

    // Release reset while transmitting, then trim after the message
    task automatic transmit_from_reset(input string name, input real offset_lsb);
        real released;
        set_offset(offset_lsb);
        hold_reset(name, 1000.0);
        start_transmit();
        release_reset(released);
        wait_errors = 0;
        waiting = 1'b1;
        #6000.0;
        stop_transmit();
        await_search(name, offset_lsb);
    endtask

    // Transmit a while after hold rises, then trim after the message
    task automatic transmit_in_search(input string name, input real offset_lsb, input real after_ns);
        real released;
        set_offset(offset_lsb);
        hold_reset(name, 1000.0);
        release_reset(released);
        wait (hold);
        #(after_ns);
        check({name, ": searching when tx rises"}, hold && !cal_done);
        interrupt(name);
        #3000.0;
        stop_transmit();
        await_search(name, offset_lsb);
    endtask

    // Transmit once the latch phase is reached
    task automatic transmit_in_latch(input string name, input real offset_lsb);
        real released;
        set_offset(offset_lsb);
        hold_reset(name, 1000.0);
        release_reset(released);
        wait (hold && hyst_en);
        #(4.0 * period_ns());
        check({name, ": latching when tx rises"}, hold && hyst_en && trim == 5'd31 && !cal_done);
        interrupt(name);
        #2000.0;
        stop_transmit();
        await_search(name, offset_lsb);
    endtask

    // Send a message of tx pulses whose gaps are the longest a message holds
    // The edges sit off the clock grid, so each 4 us gap holds exactly 160
    // clock edges and 10 ticks.
    task automatic transmit_pulses(input string name, input real offset_lsb);
        real released;
        real highs[] = '{2000.0, 200.0, 1000.0, 2000.0, 50.0};
        real lows[] = '{MESSAGE_GAP_NS, 3000.0, MESSAGE_GAP_NS, 1000.0, MESSAGE_GAP_NS};
        set_offset(offset_lsb);
        hold_reset(name, 1000.0);
        release_reset(released);
        wait (hold);
        #1007.3;
        interrupt(name);
        #(highs[0] - 4.0 * period_ns());
        stop_transmit();
        #(lows[0]);
        for (int pulse = 1; pulse < highs.size(); pulse++) begin
            start_transmit();
            #(highs[pulse]);
            stop_transmit();
            if (pulse < highs.size() - 1) #(lows[pulse]);
        end
        await_search(name, offset_lsb);
    endtask

    // Transmit after calibration, then decode with the trim that was kept
    task automatic transmit_after(input string name, input real offset_lsb);
        calibrate(name, offset_lsb);
        kept_code = trim;
        keep_errors = 0;
        keeping = 1'b1;
        start_transmit();
        #2000.0;
        stop_transmit();
        #(MESSAGE_GAP_NS);
        start_transmit();
        #500.0;
        stop_transmit();
        #1000.0;
        start_transmit();
        #12000.0;
        stop_transmit();
        #20000.0;
        keeping = 1'b0;
        check({name, ": trim, hold and cal_done kept through tx"}, keep_errors == 0);
        send({name, ", bits 1 0 0 1 after tx"}, '{1, 0, 0, 1, 0, 1, 1, 0});
    endtask

    // Offsets off the code grid, for odd codes and codes 29 to 31
    real fractions[] = '{-10.6, -4.6, 3.4, 7.7, 13.4, 14.4, 15.2};

    initial begin
        string name;

        source_pk = vin_pk;
        tx = 1'b0;
        rst_n = 1'b0;
        #1000.0;

        $display("logic_bench: offsets across the trim range");
        for (int step = -8; step <= 8; step++) begin
            name = $sformatf("offset %0d LSB", 2 * step);
            calibrate(name, 2.0 * step);
        end
        foreach (fractions[index]) begin
            name = $sformatf("offset %0.1f LSB", fractions[index]);
            calibrate(name, fractions[index]);
        end

        $display("logic_bench: offsets beyond the trim range");
        calibrate("offset 25 LSB", 25.0);
        calibrate("offset -25 LSB", -25.0);

        $display("logic_bench: reset during the search");
        restart("restart", 9.3, -6.2);

        $display("logic_bench: late carrier");
        late_carrier("late carrier", 5.6);

        $display("logic_bench: decoding after trim");
        decode("decode +3 mV", 3.6, 7'h5a);
        decode("decode -3 mV", -3.6, 7'h13);

        $display("logic_bench: transmitter hold-off at 40 MHz");
        rst_n = 1'b0;
        model.fc_hz = FAST_HZ;
        calibrate("40 MHz", 4.4);
        transmit_from_reset("tx from reset", -7.3);
        transmit_in_search("tx in settle", 6.2, 30.0);
        transmit_in_search("tx early in the search", -11.6, 700.0);
        transmit_in_search("tx late in the search", 10.4, 1900.0);
        transmit_in_latch("tx in latch", -2.7);
        transmit_pulses("tx pulses", 8.6);
        transmit_after("tx after calibration", -5.2);

        $display("logic_bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
