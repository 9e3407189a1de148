// The synthesised loop logic as one input and one output vector for
// ngspice's d_cosim, which takes a vector's bits from its left index.
`timescale 1ns / 1ps

module npath_fll_cosim (
    input  [0:12] inputs,
    output [0:9]  outputs
);

    npath_fll logic_cells (
        .ref_clk(inputs[0]),
        .rst_n(inputs[1]),
        .en(inputs[2]),
        .lock_en(inputs[3]),
        .target({inputs[11], inputs[10], inputs[9], inputs[8], inputs[7], inputs[6], inputs[5], inputs[4]}),
        .ckdiv(inputs[12]),
        .code({outputs[5], outputs[4], outputs[3], outputs[2], outputs[1], outputs[0]}),
        .ck_en(outputs[6]),
        .locked(outputs[7]),
        .slow(outputs[8]),
        .fast(outputs[9])
    );

endmodule
