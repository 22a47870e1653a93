// SAR with one input and one output vector, for ngspice's d_cosim on Icarus.
`timescale 1ns / 1ps

module sar_cosim (
    input  wire [5:0]  inputs,   // {range, cmp, retain, en, rst_n, clk}
    output wire [10:0] outputs   // {done, half, strobe, rst_int, chop, code}
);

    sar core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .en     (inputs[2]),
        .retain (inputs[3]),
        .cmp    (inputs[4]),
        .range  (inputs[5]),
        .done   (outputs[10]),
        .half   (outputs[9]),
        .strobe (outputs[8]),
        .rst_int(outputs[7]),
        .chop   (outputs[6]),
        .code   (outputs[5:0])
    );

endmodule
