// Activity of the routed loop logic while it tracks: a behavioural prescaled
// ring on a straight law of code, channel 1 at tt, and a VCD of the logic's
// nets from the lock on, over four counted windows and their rests.
`timescale 1ns / 1ps

module fll_activity_tb;

    localparam real REF_HALF_NS = 1.0e3 / 38.4 / 2.0;

    // ring law at tt, 1.2 V, from code 0 to code 63 (MHz), and the record
    parameter real CODE0_MHZ = 3828.4;
    parameter real CODE63_MHZ = 3358.5;
    parameter real RECORD_NS = 16 * 519 * 2.0 * REF_HALF_NS;
    parameter real LIMIT_NS = 400.0e3;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic lock_en = 1'b0;
    logic ckdiv = 1'b0;
    wire [5:0] code;
    wire ck_en, locked, slow, fast;

    npath_fll dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .en(en),
        .lock_en(lock_en),
        .target(8'd91),
        .ckdiv(ckdiv),
        .code(code),
        .ck_en(ck_en),
        .locked(locked),
        .slow(slow),
        .fast(fast)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // prescaled ring, running only while its clock NAND is open
    real ring_mhz;

    always begin
        wait (ck_en === 1'b1);
        ring_mhz = CODE0_MHZ + (CODE63_MHZ - CODE0_MHZ) * code / 63.0;
        #(1.0e3 * 16.0 / ring_mhz / 2.0);
        if (ck_en === 1'b1)
            ckdiv = ~ckdiv;
    end

    real record_start;
    string vcd_path;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path)) begin
            $display("fll_activity_tb: +vcd= is needed");
            $fatal(1);
        end
        #3 rst_n = 1'b1;
        #20 en = 1'b1;
        lock_en = 1'b1;

        // The record starts at the read that raises locked, so it holds
        // whole cycles of three rests and a counted window.
        while (locked !== 1'b1 && $realtime < LIMIT_NS)
            @(posedge ref_clk);
        if (locked !== 1'b1) begin
            $display("fll_activity_tb: no lock within %0.0f ns", LIMIT_NS);
            $fatal(1);
        end
        record_start = $realtime;
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        #(RECORD_NS);
        $display("record %0.3f %0.3f code %0d locked %0d", record_start, $realtime, code, locked);
        $finish;
    end

endmodule
