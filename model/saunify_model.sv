// Real-number model of the saunify modulator, one loop cycle per rising clock edge.
// In P1 Cs1 samples the input, Cs2 samples integrator 1 and the comparators sample
// integrator 2 against their taps; in P2 the latches decide and both integrators take
// the input charge and the unit-cap charge of the latch levels. Charges are per side,
// in farads and volts, so capacitor errors, latch levels and noise enter as in the circuit.
// Each integrator is kept as its differential output, on which the OTA's gain curve and
// swing limit act, and its output common mode, which the switched-capacitor CMFB pulls
// back towards VCM once a cycle.
module saunify_model (
  input  logic        clk,
  output logic [14:0] therm
);
  localparam int N = 15;
  localparam int POINTS = 129;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;

  // capacitors, per side (F)
  real cs1p, cs1n, ci1p, ci1n, cs2p, cs2n, ci2p, ci2n;
  real cu1p[N], cu1n[N], cu2p[N], cu2n[N];

  // levels (V)
  real vref, vsum, latch_high, latch_low, latch_reset;
  real input_gain, test_level[1:3];
  real threshold[N], comparator_offset[N];

  // amplifiers: differential input needed for each differential output (DC sweep)
  real ota1_gain, ota2_gain, ota1_offset;
  real gain1_out[POINTS], gain1_in[POINTS], gain2_out[POINTS], gain2_in[POINTS];
  int  gain1_points, gain2_points;
  real settle1, settle2, cm_hold1, cm_hold2;

  // noise
  real temperature;
  real ota1_white_rms, ota1_flicker_k;
  int  noise_on;

  // stimulus
  real amplitude, frequency, dc_input, fs;
  int  seed, rotate, test_mode;

  // state: differential output and output common mode against VCM
  real x1d, x1c, x2d, x2c;
  real swing1, swing2, swing1_diff, swing2_diff;
  real flicker[6];
  real flicker_pole[6], flicker_rms[6], flicker_drive[6];
  int  cycle, pointer;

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
    input_gain = 1.0;
    test_level[1] = 0.0; test_level[2] = 8.0 * 1.5 / 28.0; test_level[3] = -test_level[2];
    latch_high = 1.5; latch_low = 0.0; latch_reset = 1.5;
    ota1_gain = 5000; ota2_gain = 2800; ota1_offset = 0.0;
    gain1_points = 0; gain2_points = 0;
    settle1 = 0.0; settle2 = 0.0;
    cm_hold1 = 0.5; cm_hold2 = 0.5;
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
        else if ($sscanf(key, "gain1_out_%d", index) == 1) gain1_out[index] = value;
        else if ($sscanf(key, "gain1_in_%d", index) == 1) gain1_in[index] = value;
        else if ($sscanf(key, "gain2_out_%d", index) == 1) gain2_out[index] = value;
        else if ($sscanf(key, "gain2_in_%d", index) == 1) gain2_in[index] = value;
        else if (key == "gain1_points") gain1_points = $rtoi(value);
        else if (key == "gain2_points") gain2_points = $rtoi(value);
        else if (key == "cs1p") cs1p = value;
        else if (key == "cs1n") cs1n = value;
        else if (key == "ci1p") ci1p = value;
        else if (key == "ci1n") ci1n = value;
        else if (key == "cs2p") cs2p = value;
        else if (key == "cs2n") cs2n = value;
        else if (key == "ci2p") ci2p = value;
        else if (key == "ci2n") ci2n = value;
        else if ($sscanf(key, "test_level_%d", index) == 1 && index >= 1 && index <= 3) test_level[index] = value;
        else if (key == "input_gain") input_gain = value;
        else if (key == "vref") vref = value;
        else if (key == "vsum") vsum = value;
        else if (key == "latch_high") latch_high = value;
        else if (key == "latch_low") latch_low = value;
        else if (key == "latch_reset") latch_reset = value;
        else if (key == "ota1_gain") ota1_gain = value;
        else if (key == "ota2_gain") ota2_gain = value;
        else if (key == "ota1_offset") ota1_offset = value;
        else if (key == "settle1") settle1 = value;
        else if (key == "settle2") settle2 = value;
        else if (key == "cm_hold1") cm_hold1 = value;
        else if (key == "cm_hold2") cm_hold2 = value;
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

  // without a sweep, a straight line at the DC gain out to 0.6 V a side
  task automatic linear_curves();
    if (gain1_points == 0) begin
      gain1_points = 2;
      gain1_out[0] = -1.2; gain1_in[0] = -1.2 / ota1_gain;
      gain1_out[1] = 1.2;  gain1_in[1] = 1.2 / ota1_gain;
    end
    if (gain2_points == 0) begin
      gain2_points = 2;
      gain2_out[0] = -1.2; gain2_in[0] = -1.2 / ota2_gain;
      gain2_out[1] = 1.2;  gain2_in[1] = 1.2 / ota2_gain;
    end
    if (gain1_points < 2 || gain1_points > POINTS || gain2_points < 2 || gain2_points > POINTS)
      $fatal(1, "model: gain curves need 2 to %0d points", POINTS);
  endtask

  // unit caps drawn with a relative sigma, for the mismatch rows
  task automatic scatter_unit_caps(input real sigma);
    for (int i = 0; i < N; i++) begin
      cu1p[i] *= 1.0 + sigma * normal();
      cu1n[i] *= 1.0 + sigma * normal();
      cu2p[i] *= 1.0 + sigma * normal();
      cu2n[i] *= 1.0 + sigma * normal();
    end
  endtask

  // random offsets of the comparators and OTA1, after the unit caps so that
  // a seed draws the same caps with and without them
  task automatic scatter_offsets(input real comparator_sigma, input real ota1_sigma);
    for (int i = 0; i < N; i++) comparator_offset[i] += comparator_sigma * normal();
    ota1_offset += ota1_sigma * normal();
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

  // curves 0 and 2: input error of OTA1 and OTA2 against output; 1 and 3: output
  // against x + loop e(x), for the charge balance
  real curve_x[4 * POINTS], curve_y[4 * POINTS];
  int  curve_points[4];

  // piecewise-linear y(x) through rising x; the end values hold beyond the ends
  function automatic real curve(input int which, input real x);
    int low, high, middle;
    low = which * POINTS;
    high = low + curve_points[which] - 1;
    if (x <= curve_x[low]) return curve_y[low];
    if (x >= curve_x[high]) return curve_y[high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (curve_x[middle] <= x) low = middle; else high = middle;
    end
    return curve_y[low] + (curve_y[high] - curve_y[low]) * (x - curve_x[low]) / (curve_x[high] - curve_x[low]);
  endfunction

  // The same curves resampled on an even grid, so that a cycle looks them up
  // without a search (a search doubled the time of a record).
  localparam int GRID = 2048;
  real grid_y[4 * (GRID + 1)], grid_start[4], grid_step[4];

  task automatic resample(input int which);
    int first, last;
    first = which * POINTS;
    last = first + curve_points[which] - 1;
    grid_start[which] = curve_x[first];
    grid_step[which] = (curve_x[last] - curve_x[first]) / GRID;
    for (int k = 0; k <= GRID; k++)
      grid_y[which * (GRID + 1) + k] = curve(which, grid_start[which] + k * grid_step[which]);
  endtask

  function real lookup(input int which, input real x);
    real position;
    int index;
    position = (x - grid_start[which]) / grid_step[which];
    if (position <= 0.0) return grid_y[which * (GRID + 1)];
    if (position >= GRID) return grid_y[which * (GRID + 1) + GRID];
    index = $rtoi(position);
    return grid_y[which * (GRID + 1) + index]
      + (grid_y[which * (GRID + 1) + index + 1] - grid_y[which * (GRID + 1) + index]) * (position - index);
  endfunction

  real mismatch, comparator_sigma, ota1_sigma;
  real x1d_start, x1c_start, x2d_start, x2c_start;
  string parameter_path, trace_path, pattern_path, replay_path;
  int trace_fd, pattern_fd;

  // replay: each cycle starts from a given state, so that a trace shows the step of
  // one cycle from the states of a transistor run
  localparam int REPLAY_CYCLES = 4096;
  real replay_x1d[REPLAY_CYCLES], replay_x1c[REPLAY_CYCLES], replay_x2d[REPLAY_CYCLES], replay_x2c[REPLAY_CYCLES];
  int  replay_count;

  task automatic read_replay(input string path);
    int fd, count;
    real a, b, c, d;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open replay file %s", path);
    replay_count = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%f %f %f %f\n", a, b, c, d);
      if (count == 4) begin
        if (replay_count == REPLAY_CYCLES) $fatal(1, "model: more than %0d cycles in %s", REPLAY_CYCLES, path);
        replay_x1d[replay_count] = a; replay_x1c[replay_count] = b;
        replay_x2d[replay_count] = c; replay_x2c[replay_count] = d;
        replay_count++;
      end else if (count != -1) begin
        $fatal(1, "model: unreadable line in %s", path);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    nominal();
    if ($value$plusargs("params=%s", parameter_path)) read_parameters(parameter_path);
    linear_curves();
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("dc=%f", dc_input)) dc_input = 0.0;
    if (!$value$plusargs("fs=%f", fs)) fs = 128.0e3;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    if (!$value$plusargs("rotate=%d", rotate)) rotate = 0;
    if (!$value$plusargs("test=%d", test_mode)) test_mode = 0;
    if (test_mode < 0 || test_mode > 3) $fatal(1, "model: test mode %0d is not 0 to 3", test_mode);
    if (!$value$plusargs("x1d=%f", x1d_start)) x1d_start = 0.0;
    if (!$value$plusargs("x1c=%f", x1c_start)) x1c_start = 0.0;
    if (!$value$plusargs("x2d=%f", x2d_start)) x2d_start = 0.0;
    if (!$value$plusargs("x2c=%f", x2c_start)) x2c_start = 0.0;
    rng = seed;
    if ($value$plusargs("mismatch=%f", mismatch)) scatter_unit_caps(mismatch);
    if (!$value$plusargs("comparator_sigma=%f", comparator_sigma)) comparator_sigma = 0.0;
    if (!$value$plusargs("ota1_sigma=%f", ota1_sigma)) ota1_sigma = 0.0;
    if (comparator_sigma > 0.0 || ota1_sigma > 0.0) scatter_offsets(comparator_sigma, ota1_sigma);
    set_up_flicker();
    x1d = x1d_start; x1c = x1c_start; x2d = x2d_start; x2c = x2c_start;
    swing1 = 0.0; swing2 = 0.0; swing1_diff = 0.0; swing2_diff = 0.0;
    cycle = 0;
    pointer = 0;
    therm = '0;
    trace_fd = 0;
    pattern_fd = 0;
    replay_count = -1;
    if ($value$plusargs("replay=%s", replay_path)) read_replay(replay_path);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "w");
      if (trace_fd == 0) $fatal(1, "model: cannot write %s", trace_path);
      $fdisplay(trace_fd, "# cycle x1d x1c x2d x2c ones");
    end
    if ($value$plusargs("patterns=%s", pattern_path)) begin
      pattern_fd = $fopen(pattern_path, "w");
      if (pattern_fd == 0) $fatal(1, "model: cannot write %s", pattern_path);
    end
  end

  real u, vn, dac1p, dac1n, dac2p, dac2n, x1d_sampled;
  real csum1p, csum1n, csum2p, csum2n, level_high, level_low;
  real loop1, loop2, step1, step2;
  real ktc1p, ktc1n, ktc2p, ktc2n;
  real error1, error2, target1, target2;
  real table1p[N * (N + 1)], table1n[N * (N + 1)], table2p[N * (N + 1)], table2n[N * (N + 1)];
  real trip[N * N];
  logic [14:0] decision, block;
  int ones, tap;

  // sums, loop factors and charge tables, fixed for a run
  initial begin
    #0;
    csum1p = cs1p; csum1n = cs1n; csum2p = cs2p; csum2n = cs2n;
    for (int i = 0; i < N; i++) begin
      csum1p += cu1p[i]; csum1n += cu1n[i];
      csum2p += cu2p[i]; csum2n += cu2n[i];
    end
    // error charge left on the summing nodes: (Ci + Csum)/Ci of the input error, mean of the sides
    loop1 = 0.5 * ((ci1p + csum1p) / ci1p + (ci1n + csum1n) / ci1n);
    loop2 = 0.5 * ((ci2p + csum2p) / ci2p + (ci2n + csum2n) / ci2n);
    // x + loop e(x) rises with x, so the new output is found on it by the same lookup
    curve_points[0] = gain1_points; curve_points[1] = gain1_points;
    curve_points[2] = gain2_points; curve_points[3] = gain2_points;
    for (int k = 0; k < gain1_points; k++) begin
      curve_x[k] = gain1_out[k]; curve_y[k] = gain1_in[k];
      curve_x[POINTS + k] = gain1_out[k] + loop1 * gain1_in[k]; curve_y[POINTS + k] = gain1_out[k];
    end
    for (int k = 0; k < gain2_points; k++) begin
      curve_x[2 * POINTS + k] = gain2_out[k]; curve_y[2 * POINTS + k] = gain2_in[k];
      curve_x[3 * POINTS + k] = gain2_out[k] + loop2 * gain2_in[k]; curve_y[3 * POINTS + k] = gain2_out[k];
    end
    for (int which = 0; which < 4; which++)
      for (int k = 1; k < curve_points[which]; k++)
        if (!(curve_x[which * POINTS + k] > curve_x[which * POINTS + k - 1]))
          $fatal(1, "model: OTA gain curve %0d folds back at point %0d", which, k);
    for (int which = 0; which < 4; which++) resample(which);
    step1 = 1.0 - settle1;
    step2 = 1.0 - settle2;
    ktc1p = ktc_rms(csum1p); ktc1n = ktc_rms(csum1n);
    ktc2p = ktc_rms(csum2p); ktc2n = ktc_rms(csum2n);

    // trip point of latch i at each pointer: its own offset, threshold (i - pointer) mod 15
    for (int start = 0; start < N; start++)
      for (int i = 0; i < N; i++)
        trip[start * N + i] = threshold[(i - start + N) % N] + comparator_offset[i];

    // charge of one unit cap from its P1 state to the latch level: top plate
    // from VREF to the summing node, bottom plate from the reset level
    level_high = vsum - vref + latch_reset - latch_high;
    level_low = vsum - vref + latch_reset - latch_low;

    // unit-cap charge of a block of `code` latches from latch `start` round the row
    for (int start = 0; start < N; start++)
      for (int code = 0; code <= N; code++) begin
        tap = start * (N + 1) + code;
        table1p[tap] = 0.0; table1n[tap] = 0.0; table2p[tap] = 0.0; table2n[tap] = 0.0;
        for (int i = 0; i < N; i++) begin
          if ((i - start + N) % N < code) begin
            table1p[tap] += cu1p[i] * level_high; table1n[tap] += cu1n[i] * level_low;
            table2p[tap] += cu2p[i] * level_high; table2n[tap] += cu2n[i] * level_low;
          end else begin
            table1p[tap] += cu1p[i] * level_low;  table1n[tap] += cu1n[i] * level_high;
            table2p[tap] += cu2p[i] * level_low;  table2n[tap] += cu2n[i] * level_high;
          end
        end
      end
  end

  // block of `code` latches from latch `start`, wrapping from latch 14 to latch 0
  function logic [14:0] rotated(input int start, input int code);
    logic [29:0] block;
    block = ((30'd1 << code) - 30'd1) << start;
    return block[14:0] | block[29:15];
  endfunction

  always @(posedge clk) begin
    if (replay_count >= 0) begin
      if (cycle >= replay_count) $fatal(1, "model: replay file ends at cycle %0d", replay_count);
      x1d = replay_x1d[cycle]; x1c = replay_x1c[cycle]; x2d = replay_x2d[cycle]; x2c = replay_x2c[cycle];
    end

    // P1: input sample; comparators on integrator 2, latch j on threshold (j - pointer) mod 15
    // test modes replace the bridge: 01 VCM on both sides, 10 T18 - T10, 11 T10 - T18
    if (test_mode != 0) u = test_level[test_mode];
    else u = input_gain * (dc_input + amplitude * $sin(2.0 * PI * frequency * cycle / fs));
    tap = pointer * N;
    for (int i = 0; i < N; i++) decision[i] = x2d > trip[tap + i];

    // P2: unit-cap charge at the latch levels, by table unless a bubble
    ones = $countones(decision);
    block = rotated(pointer, ones);
    if (decision == block) begin
      tap = pointer * (N + 1) + ones;
      dac1p = table1p[tap]; dac1n = table1n[tap];
      dac2p = table2p[tap]; dac2n = table2n[tap];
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
    if (rotate != 0) pointer = (pointer + ones) % N;

    // OTA1 summing node at the end of P2, which leaves with Cs1 and the Cu1
    vn = ota1_offset;
    if (noise_on) vn += ota1_white_rms * normal() + flicker_step();

    // Charge balance of each side with the OTA's input error e(x) split over
    // the summing nodes: x' + loop e(x') = x + e(x) + qp/Cip - qn/Cin. The new
    // output comes from the rising curve x + loop e(x), and an output beyond
    // the swept range stops at its end. Integrator 2 goes first, since it
    // samples integrator 1 from P1.
    x1d_sampled = x1d;
    error2 = lookup(2, x2d);
    target2 = x2d + error2
      + (cs2p * x1d_sampled / 2 + dac2p + ktc2p * normal()) / ci2p
      - (-cs2n * x1d_sampled / 2 + dac2n + ktc2n * normal()) / ci2n;
    x2d += step2 * (lookup(3, target2) - x2d);
    error1 = lookup(0, x1d);
    target1 = x1d + error1
      + (cs1p * u / 2 + dac1p + csum1p * vn / 2 + ktc1p * normal()) / ci1p
      - (-cs1n * u / 2 + dac1n - csum1n * vn / 2 + ktc1n * normal()) / ci1n;
    x1d += step1 * (lookup(1, target1) - x1d);

    // CMFB: the sense caps hold the output common mode through the phase, and
    // the refresh caps share charge with them once a cycle
    x1c *= cm_hold1;
    x2c *= cm_hold2;

    // largest excursion of one output from VCM, and of the differential output
    swing1 = $max(swing1, $abs(x1c) + $abs(x1d) / 2);
    swing2 = $max(swing2, $abs(x2c) + $abs(x2d) / 2);
    swing1_diff = $max(swing1_diff, $abs(x1d));
    swing2_diff = $max(swing2_diff, $abs(x2d));

    if (trace_fd != 0)
      $fdisplay(trace_fd, "%0d %.9e %.9e %.9e %.9e %0d", cycle, x1d, x1c, x2d, x2c, ones);
    if (pattern_fd != 0) $fdisplay(pattern_fd, "%b", decision);
    therm <= decision;
    cycle++;
  end

  final begin
    if (trace_fd != 0) $fclose(trace_fd);
    if (pattern_fd != 0) $fclose(pattern_fd);
    $display("swing1_v = %.6f\nswing2_v = %.6f", swing1, swing2);
    $display("swing1_diff_v = %.6f\nswing2_diff_v = %.6f", swing1_diff, swing2_diff);
  end
endmodule
