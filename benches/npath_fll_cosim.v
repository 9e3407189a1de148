// The loop logic as one input and one output vector for ngspice's d_cosim,
// which takes a vector's bits from its left index. With SHORT_WINDOWS the RTL
// runs with shorter windows and logs every window it reads.
`timescale 1ns / 1ps

module npath_fll_cosim (
    input  [0:12] inputs,
    output [0:9]  outputs
);

`ifdef SHORT_WINDOWS
    npath_fll #(
        .SEARCH_WINDOW(`SEARCH_WINDOW),
        .TRACK_WINDOW(`TRACK_WINDOW)
    ) logic_cells (
`else
    npath_fll logic_cells (
`endif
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

`ifdef SHORT_WINDOWS
    integer log_file;
    initial log_file = $fopen("loop_reads.txt", "w");

    always @(posedge logic_cells.gclk)
        if (logic_cells.timer == logic_cells.read_at && logic_cells.rest == 0) begin
            $fdisplay(log_file, "read %0.3f %0d %0d %0d", $realtime, logic_cells.valid_sync,
                      logic_cells.count, logic_cells.code);
            $fflush(log_file);
        end
`endif

endmodule
