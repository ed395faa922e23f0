// Trim logic bench on the sawdem model
`timescale 1ns / 1ps

module logic_bench;

    localparam real DEPTH = 0.2;
    localparam real CHIP_NS = 2000.0;
    localparam real SAMPLE_DELAY_NS = 500.0;
    localparam real CAL_LIMIT_NS = 10000.0;
    localparam real TIMEOUT_NS = 20000.0;

    real        source_pk;
    logic       rst_n;
    logic       data;
    logic       clk;
    logic [4:0] trim;
    logic       hold;
    logic       hyst_en;
    logic       cal_done;

    sawdem_model model (
        .source_pk      (source_pk),
        .rst_n          (rst_n),
        .manual         (1'b0),
        .manual_trim    (5'd16),
        .manual_hold    (1'b0),
        .manual_hyst_en (1'b1),
        .data           (data),
        .clk            (clk),
        .trim           (trim),
        .hold           (hold),
        .hyst_en        (hyst_en),
        .cal_done       (cal_done)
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

    // Count clock edges and time cal_done
    int  clock_edges = 0;
    real done_at = -1.0;

    always @(posedge clk) clock_edges++;

    always @(posedge cal_done) begin
        if (done_at < 0.0) done_at = $realtime;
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
    task automatic set_offset(input real offset_lsb);
        model.search_offset_mv = offset_lsb * model.lsb_mv;
        model.offset_mv = offset_lsb * model.lsb_mv;
    endtask

    // Assert reset for a while and check the outputs meanwhile
    task automatic hold_reset(input string name, input real length_ns);
        rst_n = 1'b0;
        #1.0;
        check({name, ": outputs at reset values"}, reset_outputs());
        #(length_ns - 1.0);
        check({name, ": outputs stay at reset values"}, reset_outputs());
    endtask

    // Release reset and start watching
    task automatic release_reset(output real released);
        push_clocks = 0;
        latch_clocks = 0;
        sequence_errors = 0;
        done_at = -1.0;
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
    task automatic calibrate(input string name, input real offset_lsb);
        real released;
        set_offset(offset_lsb);
        hold_reset(name, 1000.0);
        release_reset(released);
        finish_search(name, offset_lsb, released);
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

    // Offsets off the code grid, for odd codes and codes 29 to 31
    real fractions[] = '{-10.6, -4.6, 3.4, 7.7, 13.4, 14.4, 15.2};

    initial begin
        string name;

        source_pk = vin_pk;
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

        $display("logic_bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
