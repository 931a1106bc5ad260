// Real-number model of the DCT DAC, its OTA and the output buffer, stepped once a frame.
`timescale 1ns / 1ps

module imacal_model (
  input  logic       ph1,
  input  logic       ph2,
  input  logic [7:0] therm,
  output real        vo,
  output real        vg,
  output real        pin,
  output int         frames
);

  localparam int OTA_POINTS = 4096;
  localparam int BUFFER_POINTS = 4096;

  // PARAMETERS FROM THE BLOCK RUNS
  real vrefp, vrefn, vcm;
  real cu [0:7];
  real cf, cp, q_inj;
  real tau, slew, ph2_time;
  real ota_start, ota_step;  // VG - VCM that holds VO, on a uniform grid of VO
  int  ota_count;
  real ota_vg [0:OTA_POINTS-1];
  real buffer_start, buffer_step;  // pin against VO at DC
  int  buffer_count;
  real buffer_out [0:BUFFER_POINTS-1];
  real tone_amplitude;
  real harmonic [2:5];  // Chebyshev terms of the buffer's dynamic distortion
  real noise_sigma;
  int  noise_seed;

  int record_file;
  int out_of_range;
  logic [7:0] code;

  // PARAMETER FILE
  // One name a line, then its values; tables give their first point, step and count.
  task automatic load(input string path);
    int file, found;
    string name;
    real harmonic2, harmonic3, harmonic4, harmonic5;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    noise_sigma = 0.0;
    noise_seed = 1;
    tone_amplitude = 1.0;
    for (int k = 2; k <= 5; k++) harmonic[k] = 0.0;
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
        else if (name == "q_inj") found = $fscanf(file, "%f", q_inj);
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
        else if (name == "harmonics") begin
          found = $fscanf(file, "%f %f %f %f %f", tone_amplitude, harmonic2, harmonic3, harmonic4, harmonic5);
          harmonic[2] = harmonic2;
          harmonic[3] = harmonic3;
          harmonic[4] = harmonic4;
          harmonic[5] = harmonic5;
        end
        else if (name == "noise") found = $fscanf(file, "%f %d", noise_sigma, noise_seed);
        else $fatal(1, "model: unknown parameter %s in %s", name, path);
      if (found < 1) $fatal(1, "model: no value for %s in %s", name, path);
    end
    $fclose(file);
    if (cf <= 0.0 || ota_count < 2 || buffer_count < 2 || tau <= 0.0 || slew <= 0.0)
      $fatal(1, "model: %s lacks cf, tau, slew or a table", path);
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
    return buffer_out[index] + fraction * (buffer_out[index + 1] - buffer_out[index]);
  endfunction

  function automatic real ota_input(input real vout);
    return lookup(vout, ota_start, ota_step, ota_count, 0);
  endfunction

  function automatic real chebyshev(input int order, input real x);
    real previous, current, next;
    previous = 1.0;
    current = x;
    for (int k = 2; k <= order; k++) begin
      next = 2.0 * x * current - previous;
      previous = current;
      current = next;
    end
    return current;
  endfunction

  function automatic real buffer_transfer(input real vin);
    real x, out;
    out = lookup(vin, buffer_start, buffer_step, buffer_count, 1);
    // The terms hold the transient's harmonics at the tone's amplitude; beyond it T_k would grow
    // without a measurement behind it, so x is clamped to the tone's swing.
    x = (vin - vcm) / tone_amplitude;
    if (x > 1.0) x = 1.0;
    if (x < -1.0) x = -1.0;
    for (int k = 2; k <= 5; k++) out += harmonic[k] * chebyshev(k, x);
    return out;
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
  // Slewing at SR while the linear response would ask for more, then exponential with tau.
  function automatic real residual(input real step);
    real size, slewing;
    size = step < 0.0 ? -step : step;
    if (size <= slew * tau) return step * $exp(-ph2_time / tau);
    slewing = (size - slew * tau) / slew;
    if (slewing >= ph2_time) return (step < 0.0 ? -1.0 : 1.0) * (size - slew * ph2_time);
    return (step < 0.0 ? -1.0 : 1.0) * slew * tau * $exp(-(ph2_time - slewing) / tau);
  endfunction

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
    vg = vcm + ota_input(vo);
    pin = buffer_transfer(vo);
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
  //   (CF + sum Cu)(VG[n] - VO[n]) + Cp VG[n] = CF (VG[n-1] - VO[n-1]) + sum Cu_i (VCM - Vref_i) + Cp VG[n-1] + q_inj
  //   VG[n] = VCM + g(VO[n]) once settled
  always @(negedge ph2) if (transferring) begin
    real units, sampled, charge, settled, total;
    transferring = 1'b0;
    units = 0.0;
    sampled = 0.0;
    for (int i = 0; i < 8; i++) begin
      units += cu[i];
      sampled += cu[i] * (vcm - (code[i] ? vrefp : vrefn));
    end
    charge = cf * (vg - vo) + sampled + cp * vg + q_inj;
    total = cf + units + cp;

    // Settled VO: a fixed point, since g changes by 1/A a volt.
    settled = vo;
    for (int pass = 0; pass < 6; pass++) settled = (total * (vcm + ota_input(settled)) - charge) / (cf + units);

    vo = settled - residual(settled - vo);
    vg = (charge + (cf + units) * vo) / total;
    pin = buffer_transfer(vo) + noise_sigma * gaussian();
    frames++;
    if (record_file != 0) $fdisplay(record_file, "%0d %0d %.12e %.12e %.12e", frames, $countones(code), vo, vg, pin);
  end

  final if (record_file != 0) begin
    $fdisplay(record_file, "# out_of_range %0d", out_of_range);
    $fclose(record_file);
  end

endmodule
