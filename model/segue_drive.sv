// Real-number model of segue-drive's analog part, driven by the sequencer's outputs.
`timescale 1ns / 1ps

module segue_drive_analog (
  input  logic pu,
  input  logic rst_n,
  input  logic cx_n,
  input  logic pa_in,
  input  logic pa_cm,
  input  logic pb_in,
  input  logic pb_cm,
  input  logic pc_in,
  input  logic pc_cm,
  input  real  vin,
  input  real  vcm,
  output real  out
);

  // Every state moves once a step, by forward Euler, so the step must stay well inside the
  // time constants of the bias and the first stage. read_params stops where it doesn't. The
  // second pole can lie far above the crossing, so the output stage moves by its exact
  // exponential.
  localparam real STEP_NS = 0.1;
  localparam real STEP = STEP_NS * 1e-9;
  localparam real TWO_PI = 6.283185307179586;
  localparam real TAU_LOAD = 10e3 * 5e-12;  // the specified load, 10 kOhm and 5 pF
  localparam int MAX_DELAY = 1000;          // steps
  localparam real SIDE = 0.5;               // OUT from VCM where f2_low_hz and f2_high_hz are fitted, V

  // PARAMETERS
  real c_a, c_b, c_c;        // input groups, over Co
  real c_par;                // parasitic of FG to VCM, over Co
  real a0;                   // amplifier DC gain
  real gbw_hz;               // amplifier unity-gain frequency in amplify
  real gbw_cx_hz;            // the same with cx switched in
  real f2_hz;                // second pole, OUT at VCM
  real f2_low_hz, f2_high_hz; // the same, OUT SIDE below and above VCM
  real delay;                // the loop's phase beyond the second pole, as a delay, s
  real slew_rise, slew_fall; // V/s at OUT in amplify
  real out_low, out_high;    // clipping levels at OUT, V
  real vos;                  // output offset after release, V
  real tau_bias;             // bias start after pu, s

  // STATE
  real bias;                 // share of the quiescent bias, 0 to 1
  real va, vb, vc;           // plate voltages
  real fg, q_fg;             // gate voltage, and its charge over Co
  real v1;                   // first stage, in output volts about VCM
  real error_line[0:MAX_DELAY]; // amplifier input, delayed
  integer delay_steps, head;
  real c_tot, gbw, slew_up, slew_down, dv1, level, f2;

  task automatic read_params;
    string path, line;
    logic [8*16:1] name;
    real value;
    integer fd, count, seen;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "segue_drive_analog: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "segue_drive_analog: can't open %s", path);
    seen = 0;
    while ($fgets(line, fd) != 0) begin
      count = $sscanf(line, "%s %f", name, value);
      if (line.substr(0, 0) == "#" || count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "segue_drive_analog: unreadable line in %s: %s", path, line);
      seen = seen + 1;
      case (name)
        "c_a":       c_a = value;
        "c_b":       c_b = value;
        "c_c":       c_c = value;
        "c_par":     c_par = value;
        "a0":        a0 = value;
        "gbw_hz":    gbw_hz = value;
        "gbw_cx_hz": gbw_cx_hz = value;
        "f2_hz":     f2_hz = value;
        "f2_low_hz": f2_low_hz = value;
        "f2_high_hz": f2_high_hz = value;
        "delay":     delay = value;
        "slew_rise": slew_rise = value;
        "slew_fall": slew_fall = value;
        "out_low":   out_low = value;
        "out_high":  out_high = value;
        "vos":       vos = value;
        "tau_bias":  tau_bias = value;
        default:     $fatal(1, "segue_drive_analog: unknown parameter %0s in %s", name, path);
      endcase
    end
    $fclose(fd);
    if (seen != 17)
      $fatal(1, "segue_drive_analog: %s gives %0d of the 17 parameters", path, seen);
    c_tot = 1.0 + c_a + c_b + c_c + c_par;
    if (TWO_PI * gbw_hz * STEP > 0.05 || STEP / tau_bias > 0.05)
      $fatal(1, "segue_drive_analog: a time constant of %s is too short for the step", path);
    // The line holds the delay and the present value.
    delay_steps = $rtoi(delay / STEP + 0.5) + 1;
    if (delay < 0.0 || delay_steps > MAX_DELAY)
      $fatal(1, "segue_drive_analog: the delay of %s is outside 1 to %0d steps", path, MAX_DELAY);
  endtask

  // The bench's inputs are first read one step after time 0, to avoid a race with its own start.
  initial begin
    read_params();
    #(STEP_NS);
    bias = 0.0;
    va = vcm;
    vb = vcm;
    vc = vcm;
    out = vcm;
    fg = vcm;
    q_fg = 0.0;
    v1 = 0.0;
    head = 0;
    for (int index = 0; index <= MAX_DELAY; index++)
      error_line[index] = 0.0;
    forever #(STEP_NS) advance();
  end

  task automatic advance;

    // BIAS START
    // pu low clamps every bias gate, so the bias falls at once; it rises from IREF.
    if (pu)
      bias = bias + STEP / tau_bias * (1.0 - bias);
    else
      bias = 0.0;

    // PLATES
    // A plate with both switches open keeps its voltage.
    if (pa_in) va = vin; else if (pa_cm) va = vcm;
    if (pb_in) vb = vin; else if (pb_cm) vb = vcm;
    if (pc_in) vc = vin; else if (pc_cm) vc = vcm;

    // FLOATING GATE
    // The reset switch holds FG at OUT and sets its charge; once open, the charge is kept.
    if (!rst_n) begin
      fg = out;
      q_fg = c_a * (fg - va) + c_b * (fg - vb) + c_c * (fg - vc) + c_par * (fg - vcm);
    end else
      fg = (q_fg + c_a * va + c_b * vb + c_c * vc + c_par * vcm + out) / c_tot;

    // EXCESS PHASE
    error_line[head] = fg - vcm - vos;
    head = (head + 1) % delay_steps;

    // FIRST STAGE, DOMINANT POLE AND SLEW
    // cx adds Miller capacitance, so it lowers the slew in the ratio of the two GBWs.
    gbw = cx_n ? gbw_hz : gbw_cx_hz;
    slew_up = bias * slew_rise * gbw / gbw_hz;
    slew_down = bias * slew_fall * gbw / gbw_hz;
    dv1 = bias * TWO_PI * gbw * (-error_line[head] - v1 / a0) * STEP;
    if (dv1 > slew_up * STEP) dv1 = slew_up * STEP;
    if (dv1 < -slew_down * STEP) dv1 = -slew_down * STEP;
    v1 = v1 + dv1;

    // CLIPPING
    if (vcm + v1 > out_high) v1 = out_high - vcm;
    if (vcm + v1 < out_low) v1 = out_low - vcm;

    // OUTPUT STAGE, SECOND POLE
    // The class-AB stage's current, and with it the pole, grows with the load current. The pole
    // is interpolated in OUT between its fits and held beyond them.
    level = (out - vcm) / SIDE;
    if (level > 1.0) level = 1.0;
    if (level < -1.0) level = -1.0;
    f2 = level > 0.0 ? f2_hz + level * (f2_high_hz - f2_hz) : f2_hz - level * (f2_low_hz - f2_hz);

    // The stage drives in proportion to its bias, and the load returns OUT to VCM.
    out = out + (1.0 - $exp(-bias * TWO_PI * f2 * STEP)) * (vcm + v1 - out)
              + (1.0 - bias) * (vcm - out) * STEP / TAU_LOAD;
    if (!pu) v1 = out - vcm;
  endtask

endmodule
