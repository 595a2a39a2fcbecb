// Foretune lookup for ngspice d_cosim

`timescale 1ns / 1ps

// Pack the ports into the one input and one output vector that d_cosim takes
module foretune_lookup_cosim (
    input  logic [21:0] inputs,
    output logic [5:0]  outputs
);

    foretune_lookup lookup (
        .clk    (inputs[21]),
        .rst_n  (inputs[20]),
        .t      (inputs[19:13]),
        .strobe (inputs[12]),
        .wr_en  (inputs[11]),
        .wr_addr(inputs[10:6]),
        .wr_data(inputs[5:0]),
        .code   (outputs)
    );

endmodule
