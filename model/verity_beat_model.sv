// ----------------------------------------------------------------------------
// verity_beat_model.sv  real-number model of the down-converter
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

// y = clip( H_pole( k_sq x^2 / (1 + x^2/x_c^2) ) ), y above idle
// Valid for 60 GHz tones with a beat up to 4 GHz, and in power up to the
// P1dB, where the compressed square law holds. Above it the one-sided hard
// clip only approximates the chain's softer compression.
module verity_beat_model (
  input  real x,
  output real y
);

  import verity_beat_text::*;

  localparam real STEP_PS = 0.25;
  localparam real PI      = 3.14159265358979323846;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  real k_sq;        // 1/V, output volts per source volt squared
  real x_c;         // V, compression voltage of the squaring term
  real pole_ghz;    // GHz, IF pole
  real clip_mv;     // mV above idle

  string path;

  task automatic take(input string name, input string text, input int count,
                      input int line_number, inout bit seen, inout real target);
    if (count == 1)
      $fatal(1, "verity_beat_model: %s line %0d: %s has no value", path, line_number, name);
    if (count > 2)
      $fatal(1, "verity_beat_model: %s line %0d: %s has %0d fields after its name, not one",
             path, line_number, name, count - 1);
    if (!is_number(text))
      $fatal(1, "verity_beat_model: %s line %0d: %s value %s is not a number",
             path, line_number, name, text);
    if (seen)
      $fatal(1, "verity_beat_model: %s line %0d: %s given twice", path, line_number, name);

    seen   = 1;
    target = to_real(text);
  endtask

  task automatic read_parameters();
    int    file;
    int    line_number   = 0;
    int    count;
    string line;
    string name;
    string text;
    bit    seen_k_sq     = 0;
    bit    seen_x_c      = 0;
    bit    seen_pole_ghz = 0;
    bit    seen_clip_mv  = 0;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "verity_beat_model: no +params=FILE plusarg");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "verity_beat_model: cannot open parameter file %s", path);

    // parameter lines
    while ($fgets(line, file) != 0) begin
      line_number++;
      split(line, name, text, count);
      if (count == 0) continue;

      if      (name == "k_sq")     take(name, text, count, line_number, seen_k_sq,     k_sq);
      else if (name == "x_c")      take(name, text, count, line_number, seen_x_c,      x_c);
      else if (name == "pole_ghz") take(name, text, count, line_number, seen_pole_ghz, pole_ghz);
      else if (name == "clip_mv")  take(name, text, count, line_number, seen_clip_mv,  clip_mv);
      else $fatal(1, "verity_beat_model: %s line %0d: unknown parameter %s", path, line_number, name);
    end
    $fclose(file);

    // every name present
    if (!seen_k_sq)     $fatal(1, "verity_beat_model: %s: parameter k_sq is missing", path);
    if (!seen_x_c)      $fatal(1, "verity_beat_model: %s: parameter x_c is missing", path);
    if (!seen_pole_ghz) $fatal(1, "verity_beat_model: %s: parameter pole_ghz is missing", path);
    if (!seen_clip_mv)  $fatal(1, "verity_beat_model: %s: parameter clip_mv is missing", path);

    // physical ranges
    if (!(k_sq > 0.0 && k_sq <= 1000.0))
      $fatal(1, "verity_beat_model: %s: k_sq %g 1/V is out of its range (0, 1000]", path, k_sq);
    if (!(x_c >= 1e-3 && x_c <= 100.0))
      $fatal(1, "verity_beat_model: %s: x_c %g V is out of its range [1e-3, 100]", path, x_c);
    if (!(pole_ghz >= 0.01 && pole_ghz <= 1000.0))
      $fatal(1, "verity_beat_model: %s: pole_ghz %g GHz is out of its range [0.01, 1000]",
             path, pole_ghz);
    if (!(clip_mv > 0.0 && clip_mv <= 5000.0))
      $fatal(1, "verity_beat_model: %s: clip_mv %g mV is out of its range (0, 5000]", path, clip_mv);
  endtask

  // ----------------------------------------------------------------------------
  // Step
  // ----------------------------------------------------------------------------

  function automatic real squared(real v);
    return k_sq * v * v / (1.0 + v * v / (x_c * x_c));
  endfunction

  real alpha;
  real clip;
  real h;

  initial begin
    read_parameters();
    alpha = 1.0 - $exp(-2.0 * PI * pole_ghz * 1e9 * STEP_PS * 1e-12);
    clip  = clip_mv * 1e-3;
    h     = 0.0;
    y     = 0.0;

    // samples at whole steps, while the source moves x only at half steps
    forever begin
      #(STEP_PS);
      h = h + (squared(x) - h) * alpha;
      y = (h < clip) ? h : clip;
    end
  end

endmodule
