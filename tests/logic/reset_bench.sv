// Trim logic reset bench
`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD_NS = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       tx = 1'b0;
    logic       comp_out;
    logic [4:0] trim;
    logic       hold;
    logic       hyst_en;
    logic       cal_done;
    logic       running = 1'b1;

    sawdem_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tx       (tx),
        .comp_out (comp_out),
        .trim     (trim),
        .hold     (hold),
        .hyst_en  (hyst_en),
        .cal_done (cal_done)
    );

    // Comparator stand-in that trips between codes 20 and 21
    assign comp_out = trim > 5'd20;

    always #(PERIOD_NS / 2.0) if (running) clk = !clk;

    // Count each output seen unknown at a clock edge once reset has been asserted
    logic armed = 1'b0;
    logic [3:0] unknown = 4'b0000;

    always @(negedge rst_n) armed = 1'b1;

    task automatic look(input int index, input string name, input logic value);
        if (armed && value === 1'bx && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("reset_bench: %s unknown at %0.3f us", name, $realtime / 1e3);
        end
    endtask

    always @(clk) begin
        look(0, "trim", ^trim);
        look(1, "hold", ^hold);
        look(2, "hyst_en", ^hyst_en);
        look(3, "cal_done", ^cal_done);
    end

    // Change reset between clock edges, so each edge sees a settled level
    task automatic pulse_reset(input int low_periods);
        #10.0 rst_n = 1'b0;
        #(low_periods * PERIOD_NS) rst_n = 1'b1;
    endtask

    initial begin
        // Power up with unknown registers and no clock, then assert reset
        $display("reset_bench: reset from power-up, clock starting in reset");
        running = 1'b0;
        #100.0 rst_n = 1'b0;
        #200.0 running = 1'b1;
        #(10 * PERIOD_NS + 10.0) rst_n = 1'b1;

        $display("reset_bench: reset in the search");
        #(60 * PERIOD_NS);
        pulse_reset(3);

        $display("reset_bench: full search");
        #(200 * PERIOD_NS);
        $display("reset_bench: code %0d, cal_done %b", trim, cal_done);

        $display("reset_bench: reset with the clock stopped, then a late clock");
        running = 1'b0;
        #(4 * PERIOD_NS);
        pulse_reset(4);
        #(20 * PERIOD_NS) running = 1'b1;
        #(200 * PERIOD_NS);
        $display("reset_bench: code %0d, cal_done %b", trim, cal_done);

        $display("reset_bench: reset while transmitting, then tx in the search");
        #10.0 rst_n = 1'b0;
        tx = 1'b1;
        #(3 * PERIOD_NS) rst_n = 1'b1;
        #(40 * PERIOD_NS) tx = 1'b0;
        #(200 * PERIOD_NS);
        pulse_reset(3);
        #(40 * PERIOD_NS) tx = 1'b1;
        #(20 * PERIOD_NS) tx = 1'b0;
        #(400 * PERIOD_NS);
        $display("reset_bench: code %0d, cal_done %b", trim, cal_done);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
