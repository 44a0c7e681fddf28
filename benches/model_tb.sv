// =============================================================================
// model_tb.sv  Single-sideband tone record of the real-number model
// =============================================================================
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
  `define MODEL_PARAMS "params.txt"
`endif

module model_tb;

  // ---------------------------------------------------------------------------
  // Record settings from plusargs
  // ---------------------------------------------------------------------------
  string record;
  real   frequency, amplitude, side, settle, window, step;

  real  bb_i, bb_q, out_re, out_im, pout_dbm;
  logic flag;

  spq_model #(.PARAMS(`MODEL_PARAMS)) model (
    .bb_i(bb_i), .bb_q(bb_q), .out_re(out_re), .out_im(out_im),
    .pout_dbm(pout_dbm), .flag(flag)
  );

  // ---------------------------------------------------------------------------
  // Tone, I = A cos and Q = side A sin
  // ---------------------------------------------------------------------------
  localparam real TWO_PI = 6.283185307179586;
  int file, count;
  real phase;

  initial begin
    if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("side=%f", side) ||
        !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("record=%s", record))
      $fatal(1, "model_tb: +frequency, +side, +amplitude and +record are all needed");
    if (!$value$plusargs("settle=%f", settle)) settle = 1000.0;
    if (!$value$plusargs("window=%f", window)) window = 1000.0;
    if (!$value$plusargs("step=%f", step))     step   = 0.5;

    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", record);

    // The tone is updated every 10 ps, finer than the model's own sample.
    count = 0;
    fork
      forever begin
        phase = TWO_PI * frequency * 1.0e-9 * $realtime;
        bb_i  = amplitude * $cos(phase);
        bb_q  = side * amplitude * $sin(phase);
        #0.01;
      end
      begin
        #(settle);
        while ($realtime < settle + window - 1.0e-6) begin
          $fwrite(file, "%.6f %.9e %.9e\n", $realtime, out_re, out_im);
          count++;
          #(step);
        end
        $fclose(file);
        $display("samples = %0d", count);
        $finish;
      end
    join
  end

endmodule
