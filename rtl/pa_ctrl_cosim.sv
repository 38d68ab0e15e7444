// pa_ctrl for ngspice d_cosim
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, the form that d_cosim maps
module pa_ctrl_cosim (
    input  logic [6:0] pins_in,
    output logic [4:0] pins_out
);

    pa_ctrl core (
        .CLK(pins_in[6]),
        .RST_N(pins_in[5]),
        .EN_REQ(pins_in[4]),
        .PC_SET(pins_in[3:0]),
        .EN(pins_out[4]),
        .PC(pins_out[3:0])
    );

endmodule
