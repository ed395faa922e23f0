// Trim sequencer testbench
`timescale 1ns / 1ps

module sawdem_cal_tb;

    localparam real PERIOD_NS = 50.0;

    logic       clk;
    logic       rst_n = 1'b0;
    logic       comp_out;
    logic [4:0] trim;
    logic       hold;
    logic       hyst_en;
    logic       cal_done;

    // Model comparator: the code where the output flips, in LSB, and a forced level
    real  threshold = 20.5;
    real  band = 2.0;
    int   forced = -1;
    logic model_out;

    int   failures = 0;
    int   checks = 0;

    sawdem_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp_out (comp_out),
        .trim     (trim),
        .hold     (hold),
        .hyst_en  (hyst_en),
        .cal_done (cal_done)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = !clk;

    // Compare the trimmed input with the model threshold
    /* verilator lint_off LATCH */
    always @(trim or hyst_en or threshold or band) begin
        if (!hyst_en) begin
            model_out = (trim > threshold);
        end else if (trim > threshold + band) begin
            model_out = 1'b1;
        end else if (trim < threshold - band) begin
            model_out = 1'b0;
        end
    end
    /* verilator lint_on LATCH */

    assign comp_out = (forced < 0) ? model_out : (forced == 1);

    task automatic check(input string what, input logic condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t ns: trim %0d hold %b hyst_en %b cal_done %b comp_out %b",
                     what, $time, trim, hold, hyst_en, cal_done, comp_out);
        end
    endtask

    // Run one calibration and check its sequence and result
    task automatic calibrate(input string name, input real offset_code, input int force_level,
                             input logic [4:0] expected, input logic expect_high);
        realtime released;
        int      states_seen;
        threshold = offset_code;
        forced = force_level;
        rst_n = 1'b0;
        model_out = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check({name, ": reset outputs"}, trim == 5'd16 && !hold && hyst_en && !cal_done);
        check({name, ": outputs known in reset"}, (^{trim, hold, hyst_en, cal_done}) !== 1'bx);
        rst_n = 1'b1;
        released = $realtime;

        // Watch the search
        states_seen = 0;
        while (!cal_done && $realtime - released < 20000.0) begin
            @(negedge clk);
            if (hold && !hyst_en && trim == 5'd31 && states_seen == 0) begin
                states_seen = 1;
            end
            if (hold && hyst_en && trim == 5'd31 && states_seen == 1) begin
                states_seen = 2;
            end
            if (hold) begin
                check({name, ": hysteresis off while searching"}, hyst_en == (states_seen == 2));
            end
        end
        $display("%s: cal_done after %0.2f us, code %0d, comp_out %b", name,
                 ($realtime - released) / 1000.0, trim, comp_out);
        check({name, ": calibration ends within 10 us"}, cal_done && $realtime - released <= 10000.0);
        check({name, ": push and latch at code 31"}, states_seen == 2);
        check({name, ": code"}, trim == expected);
        check({name, ": released"}, !hold && hyst_en);
        repeat (64) @(posedge clk);
        check({name, ": cal_done stays"}, cal_done && trim == expected);
        if (expect_high) begin
            check({name, ": output high after cal_done"}, comp_out == 1'b1);
        end
    endtask

    initial begin
        $display("logic: trim sequencer cases");
        calibrate("offset 20.5", 20.5, -1, 20, 1'b1);
        calibrate("odd result", 21.5, -1, 21, 1'b1);
        calibrate("result 0", -3.0, -1, 0, 1'b1);
        calibrate("result 29", 29.5, -1, 29, 1'b1);
        calibrate("result 30", 30.5, -1, 30, 1'b1);
        calibrate("result 31", 33.0, -1, 31, 1'b0);
        calibrate("comp_out held low", 0.0, 0, 31, 1'b0);
        calibrate("comp_out held high", 0.0, 1, 0, 1'b0);
        calibrate("near mid-code", 15.5, -1, 15, 1'b1);

        // Restart from a fresh reset in the middle of a search
        threshold = 10.5;
        forced = -1;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (60) @(posedge clk);
        calibrate("restart", 7.5, -1, 7, 1'b1);

        $display("logic: %0d checks, %0d failures", checks, failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
