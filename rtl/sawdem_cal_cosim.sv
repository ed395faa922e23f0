// Co-simulation wrapper
`timescale 1ns / 1ps
//
// d_cosim with Verilator reorders separate ports, so the logic is seen through
// one input vector and one output vector.
module sawdem_cal_cosim (
    input  logic [3:0] digital_in,
    output logic [7:0] digital_out
);

    logic [4:0] trim;
    logic       hold;
    logic       hyst_en;
    logic       cal_done;

    sawdem_cal logic_core (
        .clk      (digital_in[3]),
        .rst_n    (digital_in[2]),
        .tx       (digital_in[1]),
        .comp_out (digital_in[0]),
        .trim     (trim),
        .hold     (hold),
        .hyst_en  (hyst_en),
        .cal_done (cal_done)
    );

    assign digital_out = {trim, hold, hyst_en, cal_done};

endmodule
