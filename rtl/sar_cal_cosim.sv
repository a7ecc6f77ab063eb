// sar_cal with one input and one output vector, for d_cosim
`timescale 1ns / 1ps

module sar_cal_cosim (
    input  logic [2:0]  inputs,
    output logic [10:0] outputs
);

    // d_cosim maps the first node of each vector to its most significant bit
    sar_cal core (
        .clk   (inputs[2]),
        .en    (inputs[1]),
        .early (inputs[0]),
        .code  (outputs[10:6]),
        .arm   (outputs[5]),
        .done  (outputs[4]),
        .half  (outputs[3]),
        .tx_en (outputs[2]),
        .fast  (outputs[1]),
        .boost (outputs[0])
    );

endmodule
