`timescale 1ns / 1ps

// Real-number model of the Giebra channel and its comparator, in the differential mode.
// It integrates the channel's own network at a fixed step: the source and R1 into the summing
// node, R2 || Cf back from the output, Cin at the node and a two-pole OTA. The trim code, the
// half element and the OTA's noise enter at the OTA's input. Every parameter is read from the
// file named by +model_params (see doc/model.md), which the model bench writes from block runs.
module giebra_model (
    input  real        vinp,
    input  real        vinn,
    output real        voutp,
    output real        voutn,
    input  logic [6:0] trim,
    input  logic       half,
    input  logic       strobe,
    output logic       cmp
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real Pi = 3.14159265358979;
  localparam int States = 3;
  localparam int Inputs = 3;
  localparam int Named = 19;
  localparam int Codes = 128;
  localparam int FlickerPoles = 28;
  localparam real NoiseStartHz = 1.0;
  localparam real NoiseStopHz = 250.0e3;

  // Parameter table
  string names[0:Named-1];
  real   values[0:Named+Codes-1];
  bit    seen[0:Named+Codes-1];

  real rs_ohm, r1_ohm, r2_ohm, cf_f, cin_f, a0, wu_hz, p2_hz, temp_c, vocm_v;
  real ota_white_nv, ota_flicker_nv_1hz, cmp_offset_mv, cmp_noise_mv, dac_step_mv, half_share, step_ns;
  real trim_mv[0:Codes-1];
  bit  noise_on;
  longint unsigned random_state;

  // State space: x' = m x + b u, with x = {vx, first OTA stage, y} and u = {vd, vn, in}.
  // vx is the summing nodes' difference, y = V(OUTN) - V(OUTP) as the feedback sees it,
  // vd the source difference with the series noise, vn the OTA's input (noise and trim),
  // and in the noise current of R2 into the summing node.
  real m[0:States-1][0:States-1];
  real b[0:States-1][0:Inputs-1];
  real x[0:States-1];
  real u[0:Inputs-1];

  // Complex solve of (jw - m) h = b for the frequency response of each input
  real solve_re[0:States-1][0:States];
  real solve_im[0:States-1][0:States];
  real response_re[0:Inputs-1];
  real response_im[0:Inputs-1];

  real flicker_hz[0:FlickerPoles-1];
  real flicker_a[0:FlickerPoles-1];
  real flicker_b[0:FlickerPoles-1];
  real flicker_density[0:FlickerPoles-1];
  real flicker_state[0:FlickerPoles-1];

  real series_sigma, current_sigma, white_sigma;
  real trim_to_input;
  real offset_v;
  bit  trim_warned;

  initial begin
    names[0] = "rs_ohm";
    names[1] = "r1_ohm";
    names[2] = "r2_ohm";
    names[3] = "cf_f";
    names[4] = "cin_f";
    names[5] = "a0";
    names[6] = "wu_hz";
    names[7] = "p2_hz";
    names[8] = "temp_c";
    names[9] = "vocm_v";
    names[10] = "ota_white_nv";
    names[11] = "ota_flicker_nv_1hz";
    names[12] = "cmp_offset_mv";
    names[13] = "cmp_noise_mv";
    names[14] = "noise_on";
    names[15] = "noise_seed";
    names[16] = "dac_step_mv";
    names[17] = "half_share";
    names[18] = "step_ns";
  end

  // Parameter file

  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int parameter_index(input string name);
    int code;
    for (int index = 0; index < Named; index++) if (names[index] == name) return index;
    if (name.len() == 11 && name.substr(0, 7) == "trim_mv_" && $sscanf(name.substr(8, 10), "%d", code) == 1)
      if (code >= 0 && code < Codes && $sformatf("trim_mv_%03d", code) == name) return Named + code;
    return -1;
  endfunction

  task automatic read_parameters();
    string path, line, name, text, extra;
    int fd, count, index, line_number, cut;
    real value;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "giebra_model: no +model_params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "giebra_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      cut = line.len();
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#" && position < cut) cut = position;
      if (cut == 0) line = "";
      else line = line.substr(0, cut - 1);
      name = "";
      text = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count < 1 || name == "") continue;
      if (count != 2) $fatal(1, "giebra_model: %s:%0d: expected 'name value'", path, line_number);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "giebra_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "giebra_model: %s:%0d: %s given twice", path, line_number, name);
      if (!is_number(text)) $fatal(1, "giebra_model: %s:%0d: %s = %s is not a number", path, line_number, name, text);
      void'($sscanf(text, "%f", value));
      if (value - value != 0.0) $fatal(1, "giebra_model: %s:%0d: %s is not finite", path, line_number, name);
      values[index] = value;
      seen[index] = 1;
    end
    $fclose(fd);
    for (index = 0; index < Named; index++)
      if (!seen[index]) $fatal(1, "giebra_model: %s lacks %s", path, names[index]);
    for (index = 0; index < Codes; index++)
      if (!seen[Named + index]) $fatal(1, "giebra_model: %s lacks trim_mv_%03d", path, index);
  endtask

  task automatic check_positive(input int index);
    if (!(values[index] > 0.0)) $fatal(1, "giebra_model: %s must be positive", names[index]);
  endtask

  task automatic take_parameters();
    for (int index = 0; index <= 7; index++) check_positive(index);
    check_positive(10);
    check_positive(11);
    check_positive(16);
    if (values[13] < 0.0) $fatal(1, "giebra_model: cmp_noise_mv must not be negative");
    if (values[14] != 0.0 && values[14] != 1.0) $fatal(1, "giebra_model: noise_on must be 0 or 1");
    if (values[15] < 1.0 || values[15] != $floor(values[15])) $fatal(1, "giebra_model: noise_seed must be a positive integer");
    if (values[17] < 0.0 || values[17] > 1.0) $fatal(1, "giebra_model: half_share must lie between 0 and 1");
    if (values[8] < -273.15) $fatal(1, "giebra_model: temp_c is below absolute zero");
    check_positive(18);
    rs_ohm = values[0];
    r1_ohm = values[1];
    r2_ohm = values[2];
    cf_f = values[3];
    cin_f = values[4];
    a0 = values[5];
    wu_hz = values[6];
    p2_hz = values[7];
    temp_c = values[8];
    vocm_v = values[9];
    ota_white_nv = values[10];
    ota_flicker_nv_1hz = values[11];
    cmp_offset_mv = values[12];
    cmp_noise_mv = values[13];
    noise_on = values[14] != 0.0;
    random_state = longint'(values[15]) * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
    dac_step_mv = values[16];
    half_share = values[17];
    step_ns = values[18];
    for (int code = 0; code < Codes; code++) trim_mv[code] = values[Named + code];
  endtask

  // Network

  task automatic build_network();
    real g1, g2, total, p1, p2;
    g1 = 1.0 / (rs_ohm + r1_ohm);
    g2 = 1.0 / r2_ohm;
    total = cin_f + cf_f;
    p1 = 2.0 * Pi * wu_hz / a0;
    p2 = 2.0 * Pi * p2_hz;
    for (int row = 0; row < States; row++) begin
      for (int column = 0; column < States; column++) m[row][column] = 0.0;
      for (int column = 0; column < Inputs; column++) b[row][column] = 0.0;
      x[row] = 0.0;
    end

    // summing node: Cf carries y' - vx', so y' from the OTA's output pole enters here
    m[0][0] = -(g1 + g2) / total;
    m[0][1] = cf_f * p2 / total;
    m[0][2] = (g2 - cf_f * p2) / total;
    b[0][0] = g1 / total;
    b[0][2] = 1.0 / total;

    // OTA: dc gain a0, first pole wu/a0, second pole p2, inverting towards y
    m[1][0] = -p1 * a0;
    m[1][1] = -p1;
    b[1][1] = -p1 * a0;
    m[2][1] = p2;
    m[2][2] = -p2;
  endtask

  // Response of y to each input at frequency f, by Gaussian elimination with partial pivoting
  task automatic respond(input real frequency_hz);
    real omega, scale, re, im, pivot_re, pivot_im, magnitude;
    int best;
    omega = 2.0 * Pi * frequency_hz;
    for (int input_index = 0; input_index < Inputs; input_index++) begin
      for (int row = 0; row < States; row++) begin
        for (int column = 0; column < States; column++) begin
          solve_re[row][column] = -m[row][column];
          solve_im[row][column] = (row == column) ? omega : 0.0;
        end
        solve_re[row][States] = b[row][input_index];
        solve_im[row][States] = 0.0;
      end
      for (int pivot = 0; pivot < States; pivot++) begin
        best = pivot;
        for (int row = pivot + 1; row < States; row++)
          if (solve_re[row][pivot] ** 2 + solve_im[row][pivot] ** 2 > solve_re[best][pivot] ** 2 + solve_im[best][pivot] ** 2)
            best = row;
        for (int column = 0; column <= States; column++) begin
          re = solve_re[pivot][column];
          im = solve_im[pivot][column];
          solve_re[pivot][column] = solve_re[best][column];
          solve_im[pivot][column] = solve_im[best][column];
          solve_re[best][column] = re;
          solve_im[best][column] = im;
        end
        pivot_re = solve_re[pivot][pivot];
        pivot_im = solve_im[pivot][pivot];
        magnitude = pivot_re ** 2 + pivot_im ** 2;
        for (int row = 0; row < States; row++) begin
          if (row == pivot) continue;
          // factor = a[row][pivot] / a[pivot][pivot]
          re = (solve_re[row][pivot] * pivot_re + solve_im[row][pivot] * pivot_im) / magnitude;
          im = (solve_im[row][pivot] * pivot_re - solve_re[row][pivot] * pivot_im) / magnitude;
          for (int column = pivot; column <= States; column++) begin
            scale = solve_re[pivot][column];
            solve_re[row][column] -= re * scale - im * solve_im[pivot][column];
            solve_im[row][column] -= re * solve_im[pivot][column] + im * scale;
          end
        end
      end
      pivot_re = solve_re[States-1][States-1];
      pivot_im = solve_im[States-1][States-1];
      magnitude = pivot_re ** 2 + pivot_im ** 2;
      response_re[input_index] = (solve_re[States-1][States] * pivot_re + solve_im[States-1][States] * pivot_im) / magnitude;
      response_im[input_index] = (solve_im[States-1][States] * pivot_re - solve_re[States-1][States] * pivot_im) / magnitude;
    end
  endtask

  // Noise

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'd2685821657736338717) >> 11) + 0.5) * (2.0 ** -53);
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * Pi * uniform());
  endfunction

  // Flicker is a sum of first-order low-pass sources, three a decade from 10 mHz to 10 MHz.
  // A density of k/(fk (1 + (f/fk)^2)) per pole, with k = 2 ln(10) / (pi * 3) times the
  // 1 Hz density, sums to the 1 Hz density over f within a few tenths of a dB.
  task automatic build_noise();
    real kelvin, step_s, flicker_1hz, weight, variance;
    kelvin = temp_c + 273.15;
    step_s = step_ns * 1.0e-9;
    flicker_1hz = (ota_flicker_nv_1hz * 1.0e-9) ** 2;
    weight = 2.0 * $ln(10.0) / (Pi * 3.0);
    series_sigma = $sqrt(4.0 * Boltzmann * kelvin * 2.0 * (rs_ohm + r1_ohm) / (2.0 * step_s));
    current_sigma = $sqrt(4.0 * Boltzmann * kelvin * 2.0 / r2_ohm / (2.0 * step_s));
    white_sigma = ota_white_nv * 1.0e-9 / $sqrt(2.0 * step_s);
    for (int pole = 0; pole < FlickerPoles; pole++) begin
      flicker_hz[pole] = 10.0 ** (-2.0 + pole / 3.0);
      flicker_density[pole] = weight * flicker_1hz / flicker_hz[pole];
      flicker_a[pole] = $exp(-2.0 * Pi * flicker_hz[pole] * step_s);
      variance = flicker_density[pole] * flicker_hz[pole] * Pi / 2.0;
      flicker_b[pole] = $sqrt(variance * (1.0 - flicker_a[pole] ** 2));
      flicker_state[pole] = noise_on ? $sqrt(variance) * gaussian() : 0.0;
    end
  endtask

  function automatic real ota_density(input real frequency_hz);
    real density = (ota_white_nv * 1.0e-9) ** 2;
    for (int pole = 0; pole < FlickerPoles; pole++)
      density += flicker_density[pole] / (1.0 + (frequency_hz / flicker_hz[pole]) ** 2);
    return density;
  endfunction

  // Input-referred noise from 1 Hz to 250 kHz, from the same densities and network as the
  // time-domain sources, whether or not those are on
  task automatic report_noise();
    real kelvin, series, current, frequency_hz, last_hz, density, last_density, signal, total;
    int points;
    kelvin = temp_c + 273.15;
    series = 4.0 * Boltzmann * kelvin * 2.0 * (rs_ohm + r1_ohm);
    current = 4.0 * Boltzmann * kelvin * 2.0 / r2_ohm;
    points = 200 * 6;
    total = 0.0;
    for (int point = 0; point <= points; point++) begin
      frequency_hz = NoiseStartHz * (NoiseStopHz / NoiseStartHz) ** (real'(point) / points);
      respond(frequency_hz);
      signal = response_re[0] ** 2 + response_im[0] ** 2;
      density = series + (ota_density(frequency_hz) * (response_re[1] ** 2 + response_im[1] ** 2)
                + current * (response_re[2] ** 2 + response_im[2] ** 2)) / signal;
      if (point > 0) total += (density + last_density) / 2.0 * (frequency_hz - last_hz);
      last_hz = frequency_hz;
      last_density = density;
    end
    $display("giebra_model: vn_in_uvrms %.6g", $sqrt(total) * 1.0e6);
  endtask

  // Trim

  // trim_mv and dac_step_mv are the output's differential offset over 10, as the transistor
  // benches read them. They enter at the OTA's input, scaled by the network's own dc gain
  // from there, so that the output moves by ten times the table.
  task automatic build_trim();
    respond(0.0);
    if (!(response_re[1] * response_re[1] > 0.0)) $fatal(1, "giebra_model: no dc gain from the OTA's input");
    trim_to_input = -10.0e-3 / response_re[1];
    offset_v = trim_to_input * trim_mv[64];
  endtask

  always @(trim or half) begin
    if ($isunknown(trim) || $isunknown(half)) begin
      if (!trim_warned && $time > 0) $display("giebra_model: trim or half unknown at %t, offset held", $realtime);
      trim_warned = 1;
    end else begin
      offset_v = trim_to_input * (trim_mv[trim] - (half ? half_share * dac_step_mv : 0.0));
    end
  end

  // Time step

  real k1[0:States-1], k2[0:States-1], k3[0:States-1], k4[0:States-1];
  real probe[0:States-1], slope[0:States-1];

  task automatic derivative();
    for (int row = 0; row < States; row++) begin
      slope[row] = 0.0;
      for (int column = 0; column < States; column++) slope[row] += m[row][column] * probe[column];
      for (int column = 0; column < Inputs; column++) slope[row] += b[row][column] * u[column];
    end
  endtask

  task automatic step();
    real step_s, flicker;
    step_s = step_ns * 1.0e-9;
    flicker = 0.0;
    u[0] = vinp - vinn;
    u[1] = offset_v;
    u[2] = 0.0;
    if (noise_on) begin
      for (int pole = 0; pole < FlickerPoles; pole++) begin
        flicker_state[pole] = flicker_a[pole] * flicker_state[pole] + flicker_b[pole] * gaussian();
        flicker += flicker_state[pole];
      end
      u[0] += series_sigma * gaussian();
      u[1] += white_sigma * gaussian() + flicker;
      u[2] = current_sigma * gaussian();
    end

    // RK4 with the inputs held over the step
    for (int row = 0; row < States; row++) probe[row] = x[row];
    derivative();
    for (int row = 0; row < States; row++) begin
      k1[row] = slope[row];
      probe[row] = x[row] + step_s / 2.0 * k1[row];
    end
    derivative();
    for (int row = 0; row < States; row++) begin
      k2[row] = slope[row];
      probe[row] = x[row] + step_s / 2.0 * k2[row];
    end
    derivative();
    for (int row = 0; row < States; row++) begin
      k3[row] = slope[row];
      probe[row] = x[row] + step_s * k3[row];
    end
    derivative();
    for (int row = 0; row < States; row++) begin
      k4[row] = slope[row];
      x[row] += step_s / 6.0 * (k1[row] + 2.0 * k2[row] + 2.0 * k3[row] + k4[row]);
    end

    voutp = vocm_v - x[States-1] / 2.0;
    voutn = vocm_v + x[States-1] / 2.0;
  endtask

  initial begin
    cmp = 1'b0;
    trim_warned = 0;
    #0;
    read_parameters();
    take_parameters();
    build_network();
    build_noise();
    build_trim();
    report_noise();
    if (!$isunknown(trim) && !$isunknown(half))
      offset_v = trim_to_input * (trim_mv[trim] - (half ? half_share * dac_step_mv : 0.0));
    voutp = vocm_v;
    voutn = vocm_v;
    forever begin
      #(step_ns);
      step();
    end
  end

  // Comparator: decides on the strobe's rising edge and holds through its fall, like the
  // StrongARM with its NOR latch. cmp = 1 when OUTP is above OUTN by more than cmp_offset_mv.
  always @(posedge strobe) begin
    cmp <= (voutp - voutn) * 1.0e3 - cmp_offset_mv + (noise_on ? cmp_noise_mv * gaussian() : 0.0) > 0.0;
  end

endmodule
