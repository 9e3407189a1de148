// Frequency-locked loop logic for the tune DAC.
// Each window counts the prescaled ring clock over a fixed number of
// reference cycles, and the code moves from the count: a binary search after
// reset, then one step a window outside a dead band about N f_ref. Once
// locked, each counted window is followed by REST_WINDOWS windows with the
// ring's clock tap shut, to save the prescaler's and the counter's power. A
// window during which en or lock_en fell, however briefly, is thrown away.
`timescale 1ns / 1ps

module npath_fll #(
    parameter int SEARCH_WINDOW = 256,
    parameter int TRACK_WINDOW = 512,
    parameter int REST_WINDOWS = 3
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       lock_en,
    input  logic [7:0] target,
    input  logic       ckdiv,
    output logic [5:0] code,
    output logic       ck_en,
    output logic       locked,
    output logic       slow,
    output logic       fast
);

    localparam int COUNT_BITS = 13;
    localparam int TIMER_BITS = $clog2(TRACK_WINDOW + 8);

    // Window timing in gated reference cycles
    localparam int GATE_OPEN = 2;
    localparam int LOCK_WINDOWS = 4;

    // run synchroniser on the free reference
    logic run_meta, run;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            run_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            run_meta <= en & lock_en;
            run <= run_meta;
        end

    // Everything else in the reference domain stops while the loop is off,
    // so a running reference clocks only the two flops above in power-down.
    logic gclk;

    sg13g2_lgcp_1 gate_clock (
        .GCLK(gclk),
        .CLK(ref_clk),
        .GATE(run)
    );

    // window sequence
    logic [TIMER_BITS-1:0] timer;
    logic searching;
    logic [2:0] bit_index;
    logic [2:0] in_band;
    logic [1:0] rest;
    logic gate, ck_en_q;
    logic [TIMER_BITS-1:0] gate_close, ck_stop, read_at;

    assign gate_close = TIMER_BITS'(GATE_OPEN + (searching ? SEARCH_WINDOW : TRACK_WINDOW));
    assign ck_stop = gate_close + TIMER_BITS'(2);
    assign read_at = gate_close + TIMER_BITS'(4);

    // The window flag is set as the gate opens and cleared at once by en or
    // lock_en low, so a sleep shorter than a reference period still voids it.
    logic valid, valid_meta, valid_sync;
    logic clear_n;

    assign clear_n = rst_n & en & lock_en;

    always_ff @(posedge gclk or negedge clear_n)
        if (!clear_n)
            valid <= 1'b0;
        else if (timer == TIMER_BITS'(GATE_OPEN))
            valid <= 1'b1;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            valid_meta <= 1'b0;
            valid_sync <= 1'b0;
        end else begin
            valid_meta <= valid;
            valid_sync <= valid_meta;
        end

    // ckdiv counter, counting while the synchronised gate is high
    logic gate_meta, gate_sync, gate_last;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge ckdiv or negedge rst_n)
        if (!rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            count <= '0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
            if (gate_sync)
                count <= gate_last ? count + 1'b1 : COUNT_BITS'(1);
        end

    // Targets in counts: 16 N a search window and 32 N a tracking window at
    // the default lengths, with a dead band of N/16 + 1 counts.
    logic [COUNT_BITS-1:0] search_target, track_target, band;
    logic above, below, search_keep;

    assign search_target = COUNT_BITS'((32'(target) * SEARCH_WINDOW) / 16);
    assign track_target = COUNT_BITS'((32'(target) * TRACK_WINDOW) / 16);
    assign band = COUNT_BITS'(target[7:4]) + 1'b1;
    assign search_keep = count > search_target;
    assign above = count > track_target + band;
    assign below = count + band < track_target;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            gate <= 1'b0;
            ck_en_q <= 1'b0;
            searching <= 1'b1;
            bit_index <= 3'd5;
            code <= 6'd32;
            in_band <= '0;
            rest <= '0;
            locked <= 1'b0;
            slow <= 1'b0;
            fast <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            if (timer == '0 && rest == '0)
                ck_en_q <= 1'b1;
            if (timer == TIMER_BITS'(GATE_OPEN) && rest == '0)
                gate <= 1'b1;
            if (timer == gate_close)
                gate <= 1'b0;
            if (timer == ck_stop)
                ck_en_q <= 1'b0;

            if (timer == read_at) begin
                timer <= '0;
                // A sleep during a rest ends it, so the code is checked at once.
                if (rest != '0)
                    rest <= valid_sync ? rest - 1'b1 : '0;
                else if (valid_sync) begin
                    if (searching) begin
                        // a ring still too fast keeps the bit: a higher code is slower
                        if (!search_keep)
                            code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0)
                            searching <= 1'b0;
                        else begin
                            code[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                        end
                    end else begin
                        if (above && code != 6'd63)
                            code <= code + 1'b1;
                        if (below && code != 6'd0)
                            code <= code - 1'b1;
                        slow <= below && code == 6'd0;
                        fast <= above && code == 6'd63;
                        if (above || below) begin
                            in_band <= '0;
                            locked <= 1'b0;
                        end else begin
                            if (in_band != 3'(LOCK_WINDOWS))
                                in_band <= in_band + 1'b1;
                            locked <= in_band >= 3'(LOCK_WINDOWS - 1);
                            if (in_band >= 3'(LOCK_WINDOWS - 1))
                                rest <= 2'(REST_WINDOWS);
                        end
                    end
                end
            end
        end

    assign ck_en = ck_en_q & run;

endmodule
