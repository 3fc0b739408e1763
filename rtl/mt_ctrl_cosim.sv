// ----------------------------------------------------------------------------
// mt_ctrl_cosim.sv       mt_ctrl with one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps ports by position, so the co-simulated top has one vector each way.
module mt_ctrl_cosim (
    input  logic [6:0]  pins_in,
    output logic [12:0] pins_out
);

    // The netlist lists each vector's nodes from the most significant bit down.
    // pins_in:  cmp servo_hold gain[2:0] rst_n clk
    // pins_out: trim_done strobe int_rst dac[5:0] gsel[3:0]

    logic [3:0] gsel;
    logic [5:0] dac;
    logic       int_rst;
    logic       strobe;
    logic       trim_done;

    mt_ctrl ctrl (
        .clk        (pins_in[0]),
        .rst_n      (pins_in[1]),
        .gain       (pins_in[4:2]),
        .servo_hold (pins_in[5]),
        .cmp        (pins_in[6]),
        .gsel       (gsel),
        .dac        (dac),
        .int_rst    (int_rst),
        .strobe     (strobe),
        .trim_done  (trim_done)
    );

    assign pins_out = {trim_done, strobe, int_rst, dac, gsel};

endmodule
