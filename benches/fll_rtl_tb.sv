// Testbench of the loop logic: a behavioural prescaled ring whose period
// follows a law of code, a stimulus schedule, and a log of every window read.
`timescale 1ns / 1fs

module fll_rtl_tb;

    localparam real REF_HALF_NS = 1.0e3 / 38.4 / 2.0;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic lock_en = 1'b0;
    logic [7:0] target = 8'd0;
    logic ckdiv = 1'b0;
    wire [5:0] code;
    wire ck_en, locked, slow, fast;

    npath_fll dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .en(en),
        .lock_en(lock_en),
        .target(target),
        .ckdiv(ckdiv),
        .code(code),
        .ck_en(ck_en),
        .locked(locked),
        .slow(slow),
        .fast(fast)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // case file
    real period_ns [0:63];
    real drift_ppm_per_us = 0.0;
    real stop_ns = 0.0;
    integer log_file;

    // behavioural ring and prescaler
    // ckdiv runs only while the ring is enabled and its clock NAND is open,
    // and holds its level otherwise, as the prescaler does.
    real half_ns;

    always begin
        wait (en === 1'b1 && ck_en === 1'b1);
        half_ns = period_ns[code] / (1.0 + drift_ppm_per_us * 1.0e-6 * ($realtime / 1.0e3)) / 2.0;
        #(half_ns);
        if (en === 1'b1 && ck_en === 1'b1)
            ckdiv = ~ckdiv;
    end

    // gate edges, as the reference domain drives them
    real gate_open_ns = 0.0;
    real gate_close_ns = 0.0;

    always @(posedge dut.gate) gate_open_ns = $realtime;
    always @(negedge dut.gate) gate_close_ns = $realtime;

    // every window read: what the logic saw, and what it set
    logic read_valid;
    logic [12:0] read_count;
    logic [5:0] read_code;

    // Rest windows after a lock count nothing and are logged only when a
    // sleep voided them, as thrown away.
    always @(posedge dut.gclk)
        if (rst_n === 1'b1 && dut.timer == dut.read_at && (dut.rest == '0 || !dut.valid_sync)) begin
            read_valid = dut.valid_sync;
            read_count = dut.count;
            read_code = code;
            #0.001;
            $fdisplay(log_file, "read %0.3f %0.3f %0.3f %0d %0d %0d %0d %0d %0d %0d",
                      $realtime, gate_open_ns, gate_close_ns, read_valid, read_count,
                      read_code, code, locked, slow, fast);
        end

    // Unknown outputs: from the first reset on, each output bit that is ever
    // X or Z at a reference edge or when it changes.
    logic [9:0] outputs;
    logic [9:0] unknown_seen = '0;
    logic checking = 1'b0;

    assign outputs = {code, ck_en, locked, slow, fast};

    task automatic check_outputs;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_seen[i] = 1'b1;
    endtask

    always @(ref_clk or outputs)
        if (checking) begin
            #0.001;
            check_outputs();
        end

    // schedule: "at TIME_NS SIGNAL VALUE" lines, in time order
    // Icarus reads a %s field into a vector, not into a string
    string case_path, log_path;
    logic [8*8-1:0] signal;
    integer case_file, value, status, k;
    real at_ns;

    initial begin
        if (!$value$plusargs("case=%s", case_path) || !$value$plusargs("log=%s", log_path)) begin
            $display("fll_rtl_tb: +case= and +log= are needed");
            $fatal(1);
        end
        case_file = $fopen(case_path, "r");
        if (case_file == 0) begin
            $display("fll_rtl_tb: cannot read %s", case_path);
            $fatal(1);
        end
        log_file = $fopen(log_path, "w");

        // header: target, drift, the 64 ckdiv periods and the stop time
        status = $fscanf(case_file, "target %d\n", value);
        if (status != 1) $fatal(1, "fll_rtl_tb: no target line");
        target = value[7:0];
        status = $fscanf(case_file, "drift %f\n", drift_ppm_per_us);
        if (status != 1) $fatal(1, "fll_rtl_tb: no drift line");
        for (k = 0; k < 64; k++) begin
            status = $fscanf(case_file, "period %d %f\n", value, period_ns[k]);
            if (status != 2 || value != k) $fatal(1, "fll_rtl_tb: period line %0d is wrong", k);
        end
        status = $fscanf(case_file, "stop %f\n", stop_ns);
        if (status != 1) $fatal(1, "fll_rtl_tb: no stop line");

        // reset asserted before anything else happens
        #0.5;
        rst_n = 1'b0;
        #0.5;
        checking = 1'b1;
        check_outputs();
        $fdisplay(log_file, "reset %0.3f", $realtime);

        while ($fscanf(case_file, "at %f %s %d\n", at_ns, signal, value) == 3) begin
            if (at_ns > $realtime)
                #(at_ns - $realtime);
            case (signal)
                "rst_n": begin
                    rst_n = value[0];
                    if (!value[0])
                        $fdisplay(log_file, "reset %0.3f", $realtime);
                end
                "en": en = value[0];
                "lock_en": lock_en = value[0];
                "target": target = value[7:0];
                default: $fatal(1, "fll_rtl_tb: unknown signal %0s", signal);
            endcase
        end
        if (!$feof(case_file))
            $fatal(1, "fll_rtl_tb: a schedule line is garbled");

        if (stop_ns > $realtime)
            #(stop_ns - $realtime);
        $fdisplay(log_file, "unknown %0d", $countones(unknown_seen));
        $fdisplay(log_file, "end %0.3f", $realtime);
        $fclose(log_file);
        $finish;
    end

endmodule
