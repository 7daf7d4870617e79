// Real-number model of the saunify modulator, one loop cycle per rising clock edge.
// In P1 Cs1 samples the input, Cs2 samples integrator 1 and the comparators sample
// integrator 2 against their taps; in P2 the latches decide and both integrators take
// the input charge and the unit-cap charge of the latch levels. Charges are per side,
// in farads and volts, so capacitor errors, latch levels and noise enter as in the circuit.
module saunify_model (
  input  logic        clk,
  output logic [14:0] therm
);
  localparam int N = 15;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;

  // capacitors, per side (F)
  real cs1p, cs1n, ci1p, ci1n, cs2p, cs2n, ci2p, ci2n;
  real cu1p[N], cu1n[N], cu2p[N], cu2n[N];

  // levels (V)
  real vref, vsum, latch_high, latch_low, latch_reset;
  real threshold[N], comparator_offset[N];

  // amplifiers
  real ota1_gain, ota2_gain, ota1_offset, swing1_limit, swing2_limit;
  real settle1, settle2;

  // noise
  real temperature;
  real ota1_white_rms, ota1_flicker_k;
  int  noise_on;

  // stimulus
  real amplitude, frequency, dc_input, fs;
  int  seed;

  // state
  real x1p, x1n, x2p, x2n;
  real swing1, swing2;
  real flicker[6];
  real flicker_pole[6], flicker_rms[6], flicker_drive[6];
  int  cycle;

  // standard normal draw from the seeded Verilog generator, 1e-6 resolution
  integer rng;
  function real normal();
    return $dist_normal(rng, 0, 1000000) * 1.0e-6;
  endfunction

  // nominal values, overwritten by the parameter file
  task automatic nominal();
    real cu;
    cu = 35.8e-15;
    cs1p = 28.125 * cu; cs1n = cs1p;
    ci1p = 70 * cu;     ci1n = ci1p;
    cs2p = 35 * cu;     cs2n = cs2p;
    ci2p = 14 * cu;     ci2n = ci2p;
    for (int i = 0; i < N; i++) begin
      cu1p[i] = cu; cu1n[i] = cu; cu2p[i] = cu; cu2n[i] = cu;
      threshold[i] = (i - 7) * 2.0 * 1.5 / 28.0;
      comparator_offset[i] = 0.0;
    end
    vref = 1.5; vsum = 0.75;
    latch_high = 1.5; latch_low = 0.0; latch_reset = 1.5;
    ota1_gain = 5000; ota2_gain = 2800; ota1_offset = 0.0;
    settle1 = 0.0; settle2 = 0.0;
    swing1_limit = 0.6; swing2_limit = 0.6;
    temperature = 27.0;
    ota1_white_rms = 0.0; ota1_flicker_k = 0.0;
  endtask

  task automatic read_parameters(input string path);
    int fd, count, index;
    string key;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", key, value);
      if (count == 2) begin
        if ($sscanf(key, "cu1p_%d", index) == 1) cu1p[index] = value;
        else if ($sscanf(key, "cu1n_%d", index) == 1) cu1n[index] = value;
        else if ($sscanf(key, "cu2p_%d", index) == 1) cu2p[index] = value;
        else if ($sscanf(key, "cu2n_%d", index) == 1) cu2n[index] = value;
        else if ($sscanf(key, "threshold_%d", index) == 1) threshold[index] = value;
        else if ($sscanf(key, "comparator_offset_%d", index) == 1) comparator_offset[index] = value;
        else if (key == "cs1p") cs1p = value;
        else if (key == "cs1n") cs1n = value;
        else if (key == "ci1p") ci1p = value;
        else if (key == "ci1n") ci1n = value;
        else if (key == "cs2p") cs2p = value;
        else if (key == "cs2n") cs2n = value;
        else if (key == "ci2p") ci2p = value;
        else if (key == "ci2n") ci2n = value;
        else if (key == "vref") vref = value;
        else if (key == "vsum") vsum = value;
        else if (key == "latch_high") latch_high = value;
        else if (key == "latch_low") latch_low = value;
        else if (key == "latch_reset") latch_reset = value;
        else if (key == "ota1_gain") ota1_gain = value;
        else if (key == "ota2_gain") ota2_gain = value;
        else if (key == "ota1_offset") ota1_offset = value;
        else if (key == "swing1") swing1_limit = value;
        else if (key == "swing2") swing2_limit = value;
        else if (key == "settle1") settle1 = value;
        else if (key == "settle2") settle2 = value;
        else if (key == "temperature") temperature = value;
        else if (key == "ota1_white_rms") ota1_white_rms = value;
        else if (key == "ota1_flicker_k") ota1_flicker_k = value;
        else $fatal(1, "model: unknown parameter %s", key);
      end else if (count != -1) begin
        $fatal(1, "model: unreadable line in %s", path);
      end
    end
    $fclose(fd);
  endtask

  // unit caps drawn with a relative sigma, for the mismatch row
  task automatic scatter_unit_caps(input real sigma);
    for (int i = 0; i < N; i++) begin
      cu1p[i] *= 1.0 + sigma * normal();
      cu1n[i] *= 1.0 + sigma * normal();
      cu2p[i] *= 1.0 + sigma * normal();
      cu2n[i] *= 1.0 + sigma * normal();
    end
  endtask

  // flicker noise as six Lorentzians a decade apart, poles 1 Hz to 100 kHz; a
  // decade-spaced bank with variance k ln(10) each sums to k/f within about 1 dB
  task automatic set_up_flicker();
    for (int k = 0; k < 6; k++) begin
      flicker_pole[k] = $exp(-2.0 * PI * (10.0 ** k) / fs);
      flicker_rms[k] = $sqrt(ota1_flicker_k * $ln(10.0));
      flicker_drive[k] = $sqrt(1.0 - flicker_pole[k] ** 2) * flicker_rms[k];
      flicker[k] = flicker_rms[k] * normal();
    end
  endtask

  function real flicker_step();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 6; k++) begin
      flicker[k] = flicker_pole[k] * flicker[k] + flicker_drive[k] * normal();
      sum += flicker[k];
    end
    return sum;
  endfunction

  // rms kT/C charge of the capacitors switched on one side, both phases
  function real ktc_rms(input real capacitance);
    return noise_on ? $sqrt(2.0 * BOLTZMANN * (temperature + 273.15) * capacitance) : 0.0;
  endfunction

  // output stage out of range: the OTA's gain is gone, so the output stops there
  function real clip(input real value, input real limit);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  // finite gain: charge left on the summing node scales the state and the step
  function real hold_factor(input real ci, input real csum, input real gain);
    return (ci * (1.0 + 1.0 / gain)) / (ci * (1.0 + 1.0 / gain) + csum / gain);
  endfunction

  function real step_factor(input real ci, input real csum, input real gain);
    return 1.0 / (ci * (1.0 + 1.0 / gain) + csum / gain);
  endfunction

  real mismatch;
  string parameter_path;

  initial begin
    nominal();
    if ($value$plusargs("params=%s", parameter_path)) read_parameters(parameter_path);
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("dc=%f", dc_input)) dc_input = 0.0;
    if (!$value$plusargs("fs=%f", fs)) fs = 128.0e3;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    rng = seed;
    if ($value$plusargs("mismatch=%f", mismatch)) scatter_unit_caps(mismatch);
    set_up_flicker();
    x1p = 0.0; x1n = 0.0; x2p = 0.0; x2n = 0.0;
    swing1 = 0.0; swing2 = 0.0;
    cycle = 0;
    therm = '0;
  end

  real u, vn, dac1p, dac1n, dac2p, dac2n, x1d;
  real csum1p, csum1n, csum2p, csum2n, level_high, level_low;
  real hold1p, hold1n, hold2p, hold2n, step1p, step1n, step2p, step2n;
  real ktc1p, ktc1n, ktc2p, ktc2n;
  real table1p[N + 1], table1n[N + 1], table2p[N + 1], table2n[N + 1];
  logic [14:0] decision;
  int ones;

  // sums and loop factors, fixed for a run
  initial begin
    #0;
    csum1p = cs1p; csum1n = cs1n; csum2p = cs2p; csum2n = cs2n;
    for (int i = 0; i < N; i++) begin
      csum1p += cu1p[i]; csum1n += cu1n[i];
      csum2p += cu2p[i]; csum2n += cu2n[i];
    end
    hold1p = hold_factor(ci1p, csum1p, ota1_gain);
    hold1n = hold_factor(ci1n, csum1n, ota1_gain);
    hold2p = hold_factor(ci2p, csum2p, ota2_gain);
    hold2n = hold_factor(ci2n, csum2n, ota2_gain);
    step1p = (1.0 - settle1) * step_factor(ci1p, csum1p, ota1_gain);
    step1n = (1.0 - settle1) * step_factor(ci1n, csum1n, ota1_gain);
    step2p = (1.0 - settle2) * step_factor(ci2p, csum2p, ota2_gain);
    step2n = (1.0 - settle2) * step_factor(ci2n, csum2n, ota2_gain);
    ktc1p = ktc_rms(csum1p); ktc1n = ktc_rms(csum1n);
    ktc2p = ktc_rms(csum2p); ktc2n = ktc_rms(csum2n);

    // charge of one unit cap from its P1 state to the latch level: top plate
    // from VREF to the summing node, bottom plate from the reset level
    level_high = vsum - vref + latch_reset - latch_high;
    level_low = vsum - vref + latch_reset - latch_low;

    // unit-cap charge of each thermometer code, latches 0 .. ones-1 high
    for (int code = 0; code <= N; code++) begin
      table1p[code] = 0.0; table1n[code] = 0.0; table2p[code] = 0.0; table2n[code] = 0.0;
      for (int i = 0; i < N; i++) begin
        table1p[code] += cu1p[i] * (i < code ? level_high : level_low);
        table1n[code] += cu1n[i] * (i < code ? level_low : level_high);
        table2p[code] += cu2p[i] * (i < code ? level_high : level_low);
        table2n[code] += cu2n[i] * (i < code ? level_low : level_high);
      end
    end
  end

  always @(posedge clk) begin
    // P1: input sample, comparators on integrator 2
    u = dc_input + amplitude * $sin(2.0 * PI * frequency * cycle / fs);
    for (int i = 0; i < N; i++)
      decision[i] = (x2p - x2n) > threshold[i] + comparator_offset[i];

    // P2: unit-cap charge at the latch levels, by table unless a bubble
    ones = $countones(decision);
    if (decision == (15'h7fff >> (N - ones))) begin
      dac1p = table1p[ones]; dac1n = table1n[ones];
      dac2p = table2p[ones]; dac2n = table2n[ones];
    end else begin
      dac1p = 0.0; dac1n = 0.0; dac2p = 0.0; dac2n = 0.0;
      for (int i = 0; i < N; i++) begin
        if (decision[i]) begin
          dac1p += cu1p[i] * level_high; dac1n += cu1n[i] * level_low;
          dac2p += cu2p[i] * level_high; dac2n += cu2n[i] * level_low;
        end else begin
          dac1p += cu1p[i] * level_low;  dac1n += cu1n[i] * level_high;
          dac2p += cu2p[i] * level_low;  dac2n += cu2n[i] * level_high;
        end
      end
    end

    // OTA1 summing node at the end of P2, which leaves with Cs1 and the Cu1
    vn = ota1_offset;
    if (noise_on) vn += ota1_white_rms * normal() + flicker_step();

    // integrator 2 first, since it samples integrator 1 from P1
    x1d = x1p - x1n;
    x2p = hold2p * x2p + step2p * (cs2p * x1d / 2 + dac2p + ktc2p * normal());
    x2n = hold2n * x2n + step2n * (-cs2n * x1d / 2 + dac2n + ktc2n * normal());
    x1p = hold1p * x1p + step1p * (cs1p * u / 2 + dac1p + csum1p * vn / 2 + ktc1p * normal());
    x1n = hold1n * x1n + step1n * (-cs1n * u / 2 + dac1n - csum1n * vn / 2 + ktc1n * normal());
    x1p = clip(x1p, swing1_limit); x1n = clip(x1n, swing1_limit);
    x2p = clip(x2p, swing2_limit); x2n = clip(x2n, swing2_limit);

    // largest excursion of one integrator output from its common mode
    swing1 = $max(swing1, $max($abs(x1p), $abs(x1n)));
    swing2 = $max(swing2, $max($abs(x2p), $abs(x2n)));

    therm <= decision;
    cycle++;
  end

  final $display("swing1_v = %.6f\nswing2_v = %.6f", swing1, swing2);
endmodule
