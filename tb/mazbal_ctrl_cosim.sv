`timescale 1ns / 1ps

// one input and one output vector for d_cosim, first spice pin on the top bit
module mazbal_ctrl_cosim (
    input  logic [21:0] pins,
    output logic [22:0] bank
);

    mazbal_ctrl ctrl (
        .CLK(pins[21]),
        .RST_N(pins[20]),
        .LOAD(pins[19]),
        .KCODE(pins[18:15]),
        .RCODE(pins[14:7]),
        .CCODE(pins[6:0]),
        .C1CODE(bank[22:19]),
        .C2CODE(bank[18:15]),
        .RCODE_Q(bank[14:7]),
        .CCODE_Q(bank[6:0])
    );

endmodule
