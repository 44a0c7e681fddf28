// =============================================================================
// spq_model.sv  Real-number model of the Spoquad modulator
// =============================================================================
`timescale 1ns / 1ps

module spq_model #(
  parameter string PARAMS   = "model/params_tt.txt",
  parameter real   T_SAMPLE = 0.02
) (
  input  real  bb_i,
  input  real  bb_q,
  output real  out_re,
  output real  out_im,
  output real  pout_dbm,
  output logic flag
);

  // ---------------------------------------------------------------------------
  // Parameters from the fit
  // ---------------------------------------------------------------------------
  real g, a, b, t_z, tau_in, kappa_re, kappa_im, c3, tau_det, thr_dbm;

  function automatic void load(string path);
    int    file, count, found;
    string line, name;
    real   value;

    found = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "spq_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "spq_model: unreadable line in %s: %s", path, line);
      if      (name == "g")          begin g        = value; found |= 1 << 0; end
      else if (name == "a_ns")       begin a        = value; found |= 1 << 1; end
      else if (name == "b_ns")       begin b        = value; found |= 1 << 2; end
      else if (name == "t_ns")       begin t_z      = value; found |= 1 << 3; end
      else if (name == "tau_in_ns")  begin tau_in   = value; found |= 1 << 4; end
      else if (name == "kappa_re")   begin kappa_re = value; found |= 1 << 5; end
      else if (name == "kappa_im")   begin kappa_im = value; found |= 1 << 6; end
      else if (name == "c3")         begin c3       = value; found |= 1 << 7; end
      else if (name == "tau_det_ns") begin tau_det  = value; found |= 1 << 8; end
      else if (name == "thr_dbm")    begin thr_dbm  = value; found |= 1 << 9; end
      else $fatal(1, "spq_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (found != 10'h3ff) $fatal(1, "spq_model: %s lacks parameters (found %h)", path, found);
    if (!(a > 0 && t_z > 0 && tau_in > 0 && tau_det > 0 && g > 0))
      $fatal(1, "spq_model: %s holds a time constant or gain that is not positive", path);
  endfunction

  // ---------------------------------------------------------------------------
  // States, complex as real and imaginary parts
  // ---------------------------------------------------------------------------
  // x_in  input pole           tau_in dx_in/dt = x - x_in
  // v     RF node              a dv/dt = x_in - (1 + kappa) v + (b / T) (v - u)
  // u     C_Z plate            T du/dt = v - u
  real x_in_re, x_in_im, v_re, v_im, u_re, u_im, power;
  real dx_re, dx_im, dv_re, dv_im, du_re, du_im;

  // Memoryless compression on each rail, as each path holds one rail of the
  // envelope in its own phase.
  function automatic real compress(real x);
    return x - c3 * x * x * x;
  endfunction

  initial begin
    load(PARAMS);
    x_in_re = 0.0; x_in_im = 0.0;
    v_re    = 0.0; v_im    = 0.0;
    u_re    = 0.0; u_im    = 0.0;
    power   = 0.0;
    out_re  = 0.0; out_im  = 0.0;
    pout_dbm = -200.0;
    flag    = 1'b0;

    forever begin
      #(T_SAMPLE);

      // filter
      dx_re = (bb_i - x_in_re) / tau_in;
      dx_im = (bb_q - x_in_im) / tau_in;
      dv_re = (x_in_re - (1.0 + kappa_re) * v_re + kappa_im * v_im + b / t_z * (v_re - u_re)) / a;
      dv_im = (x_in_im - (1.0 + kappa_re) * v_im - kappa_im * v_re + b / t_z * (v_im - u_im)) / a;
      du_re = (v_re - u_re) / t_z;
      du_im = (v_im - u_im) / t_z;
      x_in_re += T_SAMPLE * dx_re;
      x_in_im += T_SAMPLE * dx_im;
      v_re    += T_SAMPLE * dv_re;
      v_im    += T_SAMPLE * dv_im;
      u_re    += T_SAMPLE * du_re;
      u_im    += T_SAMPLE * du_im;

      // output stage
      out_re = g * compress(v_re);
      out_im = g * compress(v_im);

      // detector and comparator, power into 50 ohm
      power += T_SAMPLE / tau_det * ((out_re * out_re + out_im * out_im) / 100.0 - power);
      pout_dbm = 10.0 * $log10(power / 1.0e-3 + 1.0e-20);
      flag = (pout_dbm > thr_dbm);
    end
  end

endmodule
