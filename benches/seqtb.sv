// =============================================================================
// seqtb.sv  Self-checking sequencer testbench around the modulator model
// =============================================================================
`timescale 1ns / 1ps

// Icarus passes no string parameter on to an instance, so the parameter file
// is a macro (iverilog -DPARAM_FILE=...).
`ifndef PARAM_FILE
`define PARAM_FILE "model/params_tt.txt"
`endif

module seqtb;

    // ---------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------
    // Times in ns, frequencies in GHz, amplitudes in volts peak differential
    localparam real PERIOD       = 10.0;
    localparam real TONE_STEP    = 0.01;
    localparam real F_INBAND     = 0.008;
    localparam real F_OFFSET     = 0.048;
    localparam real AMPLITUDE    = 0.2;
    localparam real TWO_PI       = 6.283185307179586;
    localparam int  RESET_CYCLES = 3;
    localparam int  HOLD_CYCLES  = 6;
    localparam int  IDLE_CYCLES  = 6;

    // Failing tones: the in-band one 20 dB down, the offset one 18 dB up. At tt
    // each output then lies about 10 dB past the threshold.
    localparam real LOW_SCALE    = 0.1;
    localparam real HIGH_SCALE   = 8.0;

    // The wait is set by the detector's low-pass (tau_det_ns, 19 ns at tt). The
    // slowest step is from the in-band tone to the nominal offset tone, about
    // 17 dB down, and the detected power was 0.13 dB above its final value
    // after 16 periods and within 0.01 dB after 24. 32 periods is about 17 time
    // constants, and the bench stops if the parameter file makes it fewer than 12.
    localparam int  SETTLE       = 32;
    localparam real SETTLE_TAUS  = 12.0;

    // ---------------------------------------------------------------------------
    // Sequencer and model
    // ---------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] settle = 8'd0;
    logic       flag;
    logic       sel;
    logic       pass_inband;
    logic       pass_offset;
    logic       done;

    real  bb_i = 0.0;
    real  bb_q = 0.0;
    real  out_re;
    real  out_im;
    real  pout_dbm;

    spq_seq dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .settle      (settle),
        .flag        (flag),
        .sel         (sel),
        .pass_inband (pass_inband),
        .pass_offset (pass_offset),
        .done        (done)
    );

    spq_model #(.PARAMS(`PARAM_FILE)) model (
        .bb_i     (bb_i),
        .bb_q     (bb_q),
        .out_re   (out_re),
        .out_im   (out_im),
        .pout_dbm (pout_dbm),
        .flag     (flag)
    );

    always #(PERIOD / 2) clk = !clk;

    // ---------------------------------------------------------------------------
    // Upper-sideband tone chosen by sel, phase continuous
    // ---------------------------------------------------------------------------
    real amplitude_inband = AMPLITUDE;
    real amplitude_offset = AMPLITUDE;
    real phase            = 0.0;
    real amplitude;

    always #(TONE_STEP) begin
        phase += TWO_PI * ((sel === 1'b1) ? F_OFFSET : F_INBAND) * TONE_STEP;
        if (phase >= TWO_PI)
            phase -= TWO_PI;
        amplitude = (sel === 1'b1) ? amplitude_offset : amplitude_inband;
        bb_i = amplitude * $cos(phase);
        bb_q = amplitude * $sin(phase);
    end

    // ---------------------------------------------------------------------------
    // Detector time constant from the parameter file
    // ---------------------------------------------------------------------------
    real tau_det_ns;
    real thr_dbm;

    task automatic read_params;
        int    file;
        int    found;
        string line;
        string name;
        real   value;

        found = 0;
        file  = $fopen(`PARAM_FILE, "r");
        if (file == 0)
            $fatal(1, "seqtb: cannot open %s", `PARAM_FILE);
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s %f", name, value) != 2)
                continue;
            if (name == "tau_det_ns") begin
                tau_det_ns = value;
                found |= 1;
            end else if (name == "thr_dbm") begin
                thr_dbm = value;
                found |= 2;
            end
        end
        $fclose(file);
        if (found != 3)
            $fatal(1, "seqtb: %s lacks tau_det_ns or thr_dbm", `PARAM_FILE);
        if (SETTLE * PERIOD < SETTLE_TAUS * tau_det_ns)
            $fatal(1, "seqtb: a settle of %0d periods is under %0.1f detector time constants of %0.1f ns",
                   SETTLE, SETTLE_TAUS, tau_det_ns);
    endtask

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------
    int failures = 0;
    int cases    = 0;

    // A signal that goes wrong counts once in each phase of a case
    task automatic expect_bit(input string case_name, input string phase_name, input string signal,
                              input logic seen, input logic wanted, input int cycle,
                              inout bit [3:0] wrong, input int index);
        if (seen !== wanted && !wrong[index]) begin
            failures++;
            wrong[index] = 1'b1;
            $display("FAIL %s, %s, cycle %0d: %s is %b, expected %b",
                     case_name, phase_name, cycle, signal, seen, wanted);
        end
    endtask

    // One test from start to idle, checked at mid period against the sequence
    task automatic run_case(input string name, input real scale_inband, input real scale_offset,
                            input logic want_inband, input logic want_offset);
        bit [3:0] wrong;
        real inband_dbm;
        real offset_dbm;

        amplitude_inband = AMPLITUDE * scale_inband;
        amplitude_offset = AMPLITUDE * scale_offset;

        // Request; settle is changed once sampled, which the sequencer must ignore
        @(negedge clk);
        start  = 1'b1;
        settle = SETTLE;
        @(posedge clk);
        #(PERIOD / 4) settle = 8'd1;

        // In-band wait, offset wait, then done held while start stays high
        wrong = '0;
        for (int cycle = 0; cycle < 2 * SETTLE + HOLD_CYCLES; cycle++) begin
            @(negedge clk);
            if (cycle == SETTLE - 1)
                inband_dbm = pout_dbm;
            if (cycle == 2 * SETTLE - 1)
                offset_dbm = pout_dbm;
            expect_bit(name, "test", "sel", sel, cycle >= SETTLE && cycle < 2 * SETTLE, cycle, wrong, 0);
            expect_bit(name, "test", "done", done, cycle >= 2 * SETTLE, cycle, wrong, 1);
            expect_bit(name, "test", "pass_inband", pass_inband,
                       cycle >= SETTLE ? want_inband : 1'b0, cycle, wrong, 2);
            expect_bit(name, "test", "pass_offset", pass_offset,
                       cycle >= 2 * SETTLE ? want_offset : 1'b0, cycle, wrong, 3);
        end

        // Start falls: idle, done low, pass bits kept
        start = 1'b0;
        wrong = '0;
        for (int cycle = 0; cycle < IDLE_CYCLES; cycle++) begin
            @(negedge clk);
            expect_bit(name, "idle", "sel", sel, 1'b0, cycle, wrong, 0);
            expect_bit(name, "idle", "done", done, 1'b0, cycle, wrong, 1);
            expect_bit(name, "idle", "pass_inband", pass_inband, want_inband, cycle, wrong, 2);
            expect_bit(name, "idle", "pass_offset", pass_offset, want_offset, cycle, wrong, 3);
        end

        $display("case %s: in-band %0.2f dBm, offset %0.2f dBm, threshold %0.2f dBm, pass bits %b%b",
                 name, inband_dbm, offset_dbm, thr_dbm, pass_inband, pass_offset);
        cases++;
    endtask

    // ---------------------------------------------------------------------------
    // Sequence of cases
    // ---------------------------------------------------------------------------
    initial begin
        bit [3:0] wrong;

        read_params();

        // Reset, then every output low
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        wrong = '0;
        for (int cycle = 0; cycle < IDLE_CYCLES; cycle++) begin
            @(negedge clk);
            expect_bit("reset", "idle", "sel", sel, 1'b0, cycle, wrong, 0);
            expect_bit("reset", "idle", "done", done, 1'b0, cycle, wrong, 1);
            expect_bit("reset", "idle", "pass_inband", pass_inband, 1'b0, cycle, wrong, 2);
            expect_bit("reset", "idle", "pass_offset", pass_offset, 1'b0, cycle, wrong, 3);
        end

        // All four pairs of pass bits, each case starting from the bits the last left
        run_case("both_pass",   1.0,       1.0,        1'b1, 1'b1);
        run_case("inband_low",  LOW_SCALE, 1.0,        1'b0, 1'b1);
        run_case("offset_high", 1.0,       HIGH_SCALE, 1'b1, 1'b0);
        run_case("both_fail",   LOW_SCALE, HIGH_SCALE, 1'b0, 1'b0);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
