// Real-number model of the DCT DAC, its OTA and the output buffer, stepped once a frame with sub-steps inside it.
`timescale 1ns / 1ps

module imacal_model (
  input  logic       ph1,
  input  logic       ph2,
  input  logic [7:0] therm,
  output real        vo,
  output real        vg,
  output real        pin,
  output real        pin_last,
  output int         frames
);

  localparam int OTA_POINTS = 4096;
  localparam int BUFFER_POINTS = 4096;
  localparam int LEVEL_POINTS = 64;
  localparam int SUBSTEPS = 1024;

  // PARAMETERS FROM THE BLOCK RUNS
  real vrefp, vrefn, vcm;
  real cu [0:7];
  real cf, cp;
  real tau, slew, ph2_time;
  real ota_start, ota_step;  // VG - VCM that holds VO, on a uniform grid of VO
  int  ota_count;
  real ota_vg [0:OTA_POINTS-1];
  real buffer_start, buffer_step;  // pin against VO at DC
  int  buffer_count;
  real buffer_out [0:BUFFER_POINTS-1];
  real frame_time, slot_time;
  int  substeps;
  real jump_share;  // VO's jump at PH2's start, a share of the frame's step
  real level_start, level_step;  // tables against VO on a coarse uniform grid
  int  level_count;
  real glitch [0:LEVEL_POINTS-1];  // VO's offset in the hold, the edge glitches' area over the hold
  real charge_error [0:LEVEL_POINTS-1];  // charge a frame at VG that the balance leaves out
  real lag [0:LEVEL_POINTS-1];  // buffer: a1 of 1 / (1 + a1 s + a2 s^2), its lag
  real curvature [0:LEVEL_POINTS-1];  // buffer: a2, in the second order alone
  int  order;  // of the buffer's dynamics
  real rise, fall;  // buffer slew rates
  int  path_on, dynamics_on;
  real noise_sigma;
  int  noise_seed;

  int record_file;
  int out_of_range;
  logic [7:0] code;

  // PARAMETER FILE
  // One name a line, then its values; tables give their first point, step and count.
  task automatic load(input string path);
    int file, found, level_tables, curvature_read;
    string name;
    level_tables = 0;
    curvature_read = 0;
    order = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    noise_sigma = 0.0;
    noise_seed = 1;
    frame_time = 0.0;
    substeps = 0;
    level_count = 0;
    rise = 0.0;
    fall = 0.0;
    jump_share = 0.0;
    path_on = 1;
    dynamics_on = 1;
    ota_count = 0;
    buffer_count = 0;
    cf = 0.0;
    while ($fscanf(file, "%s", name) == 1) begin
      // One if a name: Icarus compares a string's case items wrongly.
        if (name == "vrefp") found = $fscanf(file, "%f", vrefp);
        else if (name == "vrefn") found = $fscanf(file, "%f", vrefn);
        else if (name == "vcm") found = $fscanf(file, "%f", vcm);
        else if (name == "cu") for (int i = 0; i < 8; i++) found = $fscanf(file, "%f", cu[i]);
        else if (name == "cf") found = $fscanf(file, "%f", cf);
        else if (name == "cp") found = $fscanf(file, "%f", cp);
        else if (name == "tau") found = $fscanf(file, "%f", tau);
        else if (name == "slew") found = $fscanf(file, "%f", slew);
        else if (name == "ph2") found = $fscanf(file, "%f", ph2_time);
        else if (name == "ota") begin
          found = $fscanf(file, "%f %f %d", ota_start, ota_step, ota_count);
          if (ota_count > OTA_POINTS) $fatal(1, "model: %0d OTA points, %0d at most", ota_count, OTA_POINTS);
          for (int i = 0; i < ota_count; i++) found = $fscanf(file, "%f", ota_vg[i]);
        end
        else if (name == "buffer") begin
          found = $fscanf(file, "%f %f %d", buffer_start, buffer_step, buffer_count);
          if (buffer_count > BUFFER_POINTS) $fatal(1, "model: %0d buffer points, %0d at most", buffer_count, BUFFER_POINTS);
          for (int i = 0; i < buffer_count; i++) found = $fscanf(file, "%f", buffer_out[i]);
        end
        else if (name == "frame") found = $fscanf(file, "%f %f %d", frame_time, slot_time, substeps);
        else if (name == "jump") found = $fscanf(file, "%f", jump_share);
        else if (name == "levels") begin
          found = $fscanf(file, "%f %f %d", level_start, level_step, level_count);
          if (level_count > LEVEL_POINTS) $fatal(1, "model: %0d levels, %0d at most", level_count, LEVEL_POINTS);
        end
        else if (name == "glitch") begin
          for (int i = 0; i < level_count; i++) found = $fscanf(file, "%f", glitch[i]);
          level_tables++;
        end
        else if (name == "charge") begin
          for (int i = 0; i < level_count; i++) found = $fscanf(file, "%f", charge_error[i]);
          level_tables++;
        end
        else if (name == "order") found = $fscanf(file, "%d", order);
        else if (name == "curvature") begin
          for (int i = 0; i < level_count; i++) found = $fscanf(file, "%f", curvature[i]);
          curvature_read = 1;
        end
        else if (name == "lag") begin
          for (int i = 0; i < level_count; i++) found = $fscanf(file, "%f", lag[i]);
          level_tables++;
        end
        else if (name == "slew_buffer") found = $fscanf(file, "%f %f", rise, fall);
        else if (name == "path") found = $fscanf(file, "%d", path_on);
        else if (name == "dynamics") found = $fscanf(file, "%d", dynamics_on);
        else if (name == "noise") found = $fscanf(file, "%f %d", noise_sigma, noise_seed);
        else $fatal(1, "model: unknown parameter %s in %s", name, path);
      if (found < 1) $fatal(1, "model: no value for %s in %s", name, path);
    end
    $fclose(file);
    if (cf <= 0.0 || ota_count < 2 || buffer_count < 2 || tau <= 0.0 || slew <= 0.0)
      $fatal(1, "model: %s lacks cf, tau, slew or a table", path);
    if (frame_time <= ph2_time || slot_time <= 0.0 || substeps < 8 || substeps > SUBSTEPS || level_count < 2 || level_tables != 3
        || substeps % $rtoi(frame_time / slot_time + 0.5) != 0
        || rise <= 0.0 || fall <= 0.0)
      $fatal(1, "model: %s lacks the frame, the level tables or the buffer's slew", path);
    for (int i = 0; i < level_count; i++)
      if (lag[i] <= 0.0 || (order == 2 && curvature[i] <= 0.0))
        $fatal(1, "model: the buffer's dynamics at level %0d are not positive", i);
    if (!(order == 1 || (order == 2 && curvature_read)))
      $fatal(1, "model: %s gives the buffer order %0d; 1, or 2 with its curvature, needed", path, order);
  endtask

  // TABLES
  // Outside its grid a table holds its end value, and the frame is counted.
  function automatic real lookup(input real x, input real start, input real step, input int count, input int which);
    real position, fraction;
    int index;
    position = (x - start) / step;
    if (position < 0.0 || position > count - 1) begin
      out_of_range++;
      position = position < 0.0 ? 0.0 : count - 1;
    end
    index = $rtoi(position);
    if (index > count - 2) index = count - 2;
    fraction = position - index;
    if (which == 0) return ota_vg[index] + fraction * (ota_vg[index + 1] - ota_vg[index]);
    if (which == 2) return glitch[index] + fraction * (glitch[index + 1] - glitch[index]);
    if (which == 5) return charge_error[index] + fraction * (charge_error[index + 1] - charge_error[index]);
    if (which == 3) return lag[index] + fraction * (lag[index + 1] - lag[index]);
    if (which == 4) return curvature[index] + fraction * (curvature[index + 1] - curvature[index]);
    return buffer_out[index] + fraction * (buffer_out[index + 1] - buffer_out[index]);
  endfunction

  function automatic real ota_input(input real vout);
    return lookup(vout, ota_start, ota_step, ota_count, 0);
  endfunction

  function automatic real buffer_transfer(input real vin);
    return lookup(vin, buffer_start, buffer_step, buffer_count, 1);
  endfunction

  // Beyond the coarse grid the level tables hold their end values; VO's own tables count the frame.
  function automatic real level_table(input real vout, input int which);
    real position;
    position = (vout - level_start) / level_step;
    if (position < 0.0) vout = level_start;
    if (position > level_count - 1) vout = level_start + (level_count - 1) * level_step;
    return lookup(vout, level_start, level_step, level_count, which);
  endfunction

  // SAMPLED NOISE
  // Box-Muller from the seeded generator: ngspice's transient is silent, so the noise is an estimate.
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // SETTLING IN PH2
  // What is left of a step after elapsed: slewing at SR while the linear response would ask for more,
  // then exponential with tau.
  function automatic real residual(input real step, input real elapsed);
    real size, slewing;
    size = step < 0.0 ? -step : step;
    if (size <= slew * tau) return step * $exp(-elapsed / tau);
    slewing = (size - slew * tau) / slew;
    if (slewing >= elapsed) return (step < 0.0 ? -1.0 : 1.0) * (size - slew * elapsed);
    return (step < 0.0 ? -1.0 : 1.0) * slew * tau * $exp(-(elapsed - slewing) / tau);
  endfunction

  // BUFFER DYNAMICS
  //   a2(p) p'' + a1(p) p' + p = B(v),  a1 and a2 at the pin's own level, |p'| within the slew rates
  // The order is the mode's own: a2 = 0 makes it a1(p) p' + p = B(v). A step's frame mean sees a1 times the
  // step whatever the order, and a1 must follow the pin through the step: taken at VO's level it moves at
  // once and rectifies the staircase.
  // A trapezoidal step of h with B(v) held over it, from x = (p, p'); area is the pin's integral over it:
  //   x[k+1] = (I - h A/2)^-1 ((I + h A/2) x[k] + (0, h/a2) B),  A = [0 1; -1/a2 -a1/a2]
  real pin_now, pin_slope;
  task automatic buffer_follow(input real drive, input real h, output real area);
    real a1, a2, c, det, next, slope;
    // without dynamics the pin is B(v), held over the sub-step
    if (dynamics_on == 0) begin
      area = h * drive;
      pin_now = drive;
      return;
    end
    a1 = level_table(pin_now, 3);
    if (order == 1) begin
      c = 0.5 * h / a1;
      next = (pin_now * (1.0 - c) + 2.0 * c * drive) / (1.0 + c);
      slope = (next - pin_now) / h;
    end
    else begin
      a2 = level_table(pin_now, 4);
      c = 0.5 * h / a2;
      det = 1.0 + c * a1 + 0.5 * h * c;
      next = ((1.0 + c * a1 - 0.5 * h * c) * pin_now + h * pin_slope + h * c * drive) / det;
      slope = (-2.0 * c * pin_now + (1.0 - c * a1 - 0.5 * h * c) * pin_slope + 2.0 * c * drive) / det;
    end
    if (slope > rise || slope < -fall) begin
      slope = slope > rise ? rise : -fall;
      next = pin_now + h * slope;
    end
    area = 0.5 * h * (pin_now + next);
    pin_now = next;
    pin_slope = order == 1 ? 0.0 : slope;
  endtask

  // START
  string parameter_path;
  string record_path;
  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model: missing +parameters");
    load(parameter_path);
    record_file = 0;
    if ($value$plusargs("record=%s", record_path)) begin
      record_file = $fopen(record_path, "w");
      if (record_file == 0) $fatal(1, "model: cannot open %s", record_path);
    end
    if (!$value$plusargs("vo=%f", vo)) vo = vcm;
    if (!$value$plusargs("vg=%f", vg)) vg = vcm + ota_input(vo);
    pin = buffer_transfer(vo);
    pin_now = pin;
    pin_slope = 0.0;
    frames = 0;
    out_of_range = 0;
    code = '0;
  end

  // CODE OF THE FRAME
  // A phase that leaves X in reset is no edge of a frame.
  logic transferring = 1'b0;
  always @(posedge ph1) if (ph1 === 1'b1) code = therm;
  always @(posedge ph2) transferring = ph2 === 1'b1;

  // CHARGE BALANCE AT VG
  //   (CF + sum Cu)(VG[n] - VO[n]) + Cp VG[n] = CF (VG[n-1] - VO[n-1]) + sum Cu_i (VCM - Vref_i) + Cp VG[n-1] + q(VO[n-1])
  //   VG[n] = VCM + g(VO[n]) once settled
  always @(negedge ph2) if (transferring) begin
    real units, sampled, charge, settled, total;
    real h, area, last_area, piece, drive, elapsed, v, vo_area;
    real hold_time, start, remaining, size, slewing, ending, held;
    real position, integral, integral_before, slewed;
    int last_start, index;
    logic started;
    transferring = 1'b0;
    units = 0.0;
    sampled = 0.0;
    for (int i = 0; i < 8; i++) begin
      units += cu[i];
      sampled += cu[i] * (vcm - (code[i] ? vrefp : vrefn));
    end
    charge = cf * (vg - vo) + sampled + cp * vg + level_table(vo, 5);
    total = cf + units + cp;

    // Settled VO: a fixed point, since g changes by 1/A a volt.
    settled = vo;
    for (int pass = 0; pass < 6; pass++) settled = (total * (vcm + ota_input(settled)) - charge) / (cf + units);

    // VO'S PATH IN THE FRAME
    //   hold:  v = VO[n-1] + glitch(VO[n-1])                        t < T - PH2
    //   PH2:   v = VO_inf - r(VO_inf - v0, t - (T - PH2)),  v0 = VO[n-1] + jump (VO_inf - VO[n-1])
    //   r: slewing at SR while the linear response would ask for more, then exponential with tau
    // With the path off, VO steps to its end value at PH2's start.
    hold_time = frame_time - ph2_time;
    start = path_on != 0 ? vo + jump_share * (settled - vo) : vo;
    remaining = settled - start;
    size = remaining < 0.0 ? -remaining : remaining;
    slewing = size <= slew * tau ? 0.0 : (size - slew * tau) / slew;
    ending = settled - residual(remaining, ph2_time);
    held = vo + (path_on != 0 ? level_table(vo, 2) : 0.0);

    // PIN OVER THE FRAME
    //   pin_mean[n] = (1/T) integral of p over frame n,  p the buffer driven by v
    h = frame_time / substeps;
    area = 0.0;
    last_area = 0.0;
    vo_area = 0.0;
    started = 1'b0;
    last_start = substeps - substeps / $rtoi(frame_time / slot_time + 0.5);
    drive = buffer_transfer(held);
    // Each sub-step takes v's mean over it, from the integral of the path since PH2's start:
    //   I(e) = held e (e < 0),  v0 e +- SR e^2 / 2 (slewing),  I(e_s) + VO_inf (e - e_s) -+ r_s tau (1 - exp(-(e - e_s)/tau))
    slewed = start * slewing + (remaining < 0.0 ? -0.5 : 0.5) * slew * slewing * slewing;
    for (int k = 0; k < substeps; k++) begin
      elapsed = (k + 1) * h - hold_time;
      if (elapsed > 0.0) begin
        // VO's mean over the sub-step
        if (path_on == 0) integral = ending * elapsed;
        else if (elapsed < slewing) integral = start * elapsed + (remaining < 0.0 ? -0.5 : 0.5) * slew * elapsed * elapsed;
        else integral = slewed + settled * (elapsed - slewing)
                        - (remaining < 0.0 ? -1.0 : 1.0) * (size - slew * slewing) * tau * (1.0 - $exp(-(elapsed - slewing) / tau));
        // the first sub-step in PH2 holds VO for the part before PH2's start
        if (!started) integral_before = held * (elapsed - h);
        started = 1'b1;
        v = (integral - integral_before) / h;
        integral_before = integral;

        // B(v), inline: the table's look-up is the costliest step of the loop
        position = (v - buffer_start) / buffer_step;
        if (position < 0.0 || position > buffer_count - 1) drive = buffer_transfer(v);
        else begin
          index = $rtoi(position);
          if (index > buffer_count - 2) index = buffer_count - 2;
          drive = buffer_out[index] + (position - index) * (buffer_out[index + 1] - buffer_out[index]);
        end
      end
      else v = held;
      vo_area += v * h;
      buffer_follow(drive, h, piece);
      area += piece;
      if (k >= last_start) last_area += piece;
    end

    vo = ending;
    vg = (charge + (cf + units) * vo) / total;
    pin = area / frame_time + noise_sigma * gaussian();
    pin_last = last_area / ((substeps - last_start) * h);
    frames++;
    if (record_file != 0)
      $fdisplay(record_file, "%0d %0d %.12e %.12e %.12e %.12e %.12e", frames, $countones(code), vo, vg, pin, pin_last,
                vo_area / frame_time);
  end

  final if (record_file != 0) begin
    $fdisplay(record_file, "# out_of_range %0d", out_of_range);
    $fclose(record_file);
  end

endmodule
