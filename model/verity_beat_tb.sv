// ----------------------------------------------------------------------------
// verity_beat_tb.sv  two-tone bench of the down-converter model
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module verity_beat_tb;

  import verity_beat_text::*;

  localparam real STEP_PS    = 0.25;
  localparam real PI         = 3.14159265358979323846;
  localparam real R_SOURCE   = 100.0;     // ohm, differential
  localparam real MAX_TONE   = 1000.0;    // GHz, keeps x^2 below half the step rate
  localparam real WHOLE      = 1e-3;      // beat periods the window may miss by

  real x;
  real y;

  verity_beat_model model (
    .x (x),
    .y (y)
  );

  // ----------------------------------------------------------------------------
  // Plusargs
  // ----------------------------------------------------------------------------

  function automatic real plusarg_real(string name, real fallback);
    string text;

    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text)) $fatal(1, "verity_beat_tb: +%s=%s is not a number", name, text);
    return to_real(text);
  endfunction

  // open-circuit differential amplitude for an available power per tone
  function automatic real amplitude(real power_dbm);
    return $sqrt(8.0 * R_SOURCE * 1e-3 * $pow(10.0, power_dbm / 10.0));
  endfunction

  real plo_dbm;
  real prf_dbm;
  real flo_ghz;
  real frf_ghz;
  real settle_ns;
  real stop_ns;

  // ----------------------------------------------------------------------------
  // Source and correlation
  // ----------------------------------------------------------------------------

  real    a_lo;
  real    a_rf;
  real    beat_ghz;
  real    periods;
  real    t_ns;
  real    sum_y;
  real    sum_cos;
  real    sum_sin;
  real    beat_mv;
  real    beat_phase_deg;
  real    dc_mv;
  longint first;
  longint last;
  longint count;

  initial begin
    plo_dbm   = plusarg_real("plo_dbm",   -35.0);
    prf_dbm   = plusarg_real("prf_dbm",   -35.0);
    flo_ghz   = plusarg_real("flo_ghz",    60.0);
    frf_ghz   = plusarg_real("frf_ghz",    60.5);
    settle_ns = plusarg_real("settle_ns",   2.0);
    stop_ns   = plusarg_real("stop_ns",    10.0);

    // window and tones
    a_lo      = amplitude(plo_dbm);
    a_rf      = amplitude(prf_dbm);
    beat_ghz = frf_ghz - flo_ghz;
    first     = longint'(settle_ns * 1e3 / STEP_PS);
    last      = longint'(stop_ns * 1e3 / STEP_PS);
    count     = last - first;
    periods   = count * STEP_PS * 1e-3 * beat_ghz;

    if (!(flo_ghz > 0.0 && flo_ghz < MAX_TONE && frf_ghz > 0.0 && frf_ghz < MAX_TONE))
      $fatal(1, "verity_beat_tb: tones %g and %g GHz must lie in (0, %g) GHz",
             flo_ghz, frf_ghz, MAX_TONE);
    if (!(beat_ghz > 0.0))
      $fatal(1, "verity_beat_tb: beat frequency %g GHz is not above zero", beat_ghz);
    if (!(settle_ns >= 0.0))
      $fatal(1, "verity_beat_tb: settle %g ns is negative", settle_ns);
    if (!(stop_ns > settle_ns) || count < 1)
      $fatal(1, "verity_beat_tb: stop %g ns is not after settle %g ns", stop_ns, settle_ns);
    if (periods < 1.0 - WHOLE || periods - $floor(periods + 0.5) > WHOLE
        || $floor(periods + 0.5) - periods > WHOLE)
      $fatal(1, "verity_beat_tb: the window holds %g beat periods, not a whole number", periods);

    x       = 0.0;
    sum_y   = 0.0;
    sum_cos = 0.0;
    sum_sin = 0.0;

    // The source moves x half a step before each sample of the model, so the two never race.
    #(STEP_PS / 2.0);
    for (longint k = 0; k < last; k++) begin
      if (k >= first) begin
        t_ns    = k * STEP_PS * 1e-3;
        sum_y   = sum_y + y;
        sum_cos = sum_cos + y * $cos(2.0 * PI * beat_ghz * t_ns);
        sum_sin = sum_sin + y * $sin(2.0 * PI * beat_ghz * t_ns);
      end
      t_ns = (k + 1) * STEP_PS * 1e-3;
      x    = a_lo * $cos(2.0 * PI * flo_ghz * t_ns) + a_rf * $cos(2.0 * PI * frf_ghz * t_ns);
      #(STEP_PS);
    end

    // beat, phase and mean
    beat_mv        = 2.0 / count * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) * 1e3;
    beat_phase_deg = $atan2(-sum_sin, sum_cos) * 180.0 / PI;
    dc_mv          = sum_y / count * 1e3;

    $display("k_sq = %.9g", model.k_sq);
    $display("x_c = %.9g", model.x_c);
    $display("pole_ghz = %.9g", model.pole_ghz);
    $display("clip_mv = %.9g", model.clip_mv);
    $display("beat_mv = %.9g", beat_mv);
    $display("beat_phase_deg = %.9g", beat_phase_deg);
    $display("dc_mv = %.9g", dc_mv);
    $finish(0);
  end

endmodule
