// Real-number model of the modulator loop, one clock per call, voltages about vcm.
// Each call of integrate() is the phi2 of I1 with the decision just taken, then the phi1 of I2
// on the new x1, so x1 and x2 are always the states at the end of phi1 (sable_notch.notch).
`timescale 1ns / 1ps

module loop_model;

  localparam int Count = 27;
  string names[Count] = '{
      "p1", "p2", "k1", "k2", "d1", "d2", "b", "q1", "q2", "c1", "c2", "c1t", "c2t", "s1", "s2",
      "lo1", "hi1", "lo2", "hi2", "sigma1", "sigma2", "vth", "vhys", "g", "t", "dmp", "seed"};

  // parameters, as named in the parameter file
  real p1, p2, k1, k2, d1, d2, b, q1, q2, c1, c2, c1t, c2t, s1, s2;
  real lo1, hi1, lo2, hi2, sigma1, sigma2, vth, vhys, g, t, dmp;
  int seed;

  // states and decisions
  real x1, x2;
  int y, y_previous;

  // Noise comes from the standard's own $dist_normal, whose integer draw of standard deviation
  // NormalScale is scaled back to one sigma. It is portable and far cheaper in Icarus than a
  // generator written out in 64-bit vectors.
  localparam int NormalScale = 1_000_000;
  integer noise_seed;

  // parameter file
  task automatic load(input string path);
    real values[Count];
    bit seen[Count];
    string line, name, extra;
    real value;
    int file, number, fields, found;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: can't be opened", path);
    foreach (seen[i]) seen[i] = 1'b0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      end
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 && name == "") continue;
      if (fields != 2) $fatal(1, "%s, line %0d: not a name and one number: %s", path, number, line);
      if (value != value || value > 1e300 || value < -1e300)
        $fatal(1, "%s, line %0d: %s is not finite", path, number, name);
      found = -1;
      foreach (names[i]) if (names[i] == name) found = i;
      if (found < 0) $fatal(1, "%s, line %0d: unknown parameter %s", path, number, name);
      if (seen[found]) $fatal(1, "%s, line %0d: %s given twice", path, number, name);
      seen[found] = 1'b1;
      values[found] = value;
    end
    $fclose(file);
    foreach (seen[i]) if (!seen[i]) $fatal(1, "%s: parameter %s is missing", path, names[i]);

    p1 = values[0]; p2 = values[1]; k1 = values[2]; k2 = values[3];
    d1 = values[4]; d2 = values[5]; b = values[6]; q1 = values[7]; q2 = values[8];
    c1 = values[9]; c2 = values[10]; c1t = values[11]; c2t = values[12];
    s1 = values[13]; s2 = values[14];
    lo1 = values[15]; hi1 = values[16]; lo2 = values[17]; hi2 = values[18];
    sigma1 = values[19]; sigma2 = values[20];
    vth = values[21]; vhys = values[22]; g = values[23]; t = values[24]; dmp = values[25];
    if (values[26] < 0 || values[26] > 2147483647.0 || values[26] != $floor(values[26]))
      $fatal(1, "%s: seed %g is not a whole number from 0 to 2^31 - 1", path, values[26]);
    seed = int'(values[26]);
  endtask

  // from rest: both integrators at vcm, the last decision low, the noise from its seed
  task automatic rest(input real start1 = 0.0, input real start2 = 0.0, input int previous = -1);
    x1 = start1;
    x2 = start2;
    y = previous;
    y_previous = previous;
    noise_seed = seed;
  endtask

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  // comparator on x2 at the end of phi1
  task automatic decide();
    y = x2 > vth + vhys * y_previous ? 1 : -1;
  endtask

  // In test mode the main DAC plates are parked at vcm, the dither drives I1, and I2 gets the
  // reversed test DAC and the damping. Both noise draws are taken in every clock, so a run
  // driven by its own decisions replays the same noise.
  task automatic integrate(input bit test, input real u, input int dither);
    real step1, step2, w1, w2;

    w1 = sigma1 * $dist_normal(noise_seed, 0, NormalScale) / NormalScale;
    w2 = sigma2 * $dist_normal(noise_seed, 0, NormalScale) / NormalScale;

    // I1 in phi2
    if (!test) step1 = (p1 - 1.0) * x1 - k1 * x2 - d1 * y + b * u + q1 * y_previous + c1 + w1;
    else step1 = (p1 - 1.0) * x1 - k1 * x2 + g * dither + q1 * y_previous + c1t + w1;
    x1 = clip(x1 + (1.0 - s1) * step1, lo1, hi1);

    // I2 in phi1, on the new x1
    if (!test) step2 = (p2 - 1.0) * x2 + k2 * x1 - d2 * y + q2 * y_previous + c2 + w2;
    else step2 = (p2 - 1.0) * x2 + k2 * x1 + t * y - dmp * x2 + q2 * y_previous + c2t + w2;
    x2 = clip(x2 + (1.0 - s2) * step2, lo2, hi2);

    y_previous = y;
  endtask

endmodule
