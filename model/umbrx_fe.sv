// umbrx front-end real-number model

`timescale 1ns / 1ps

module umbrx_fe #(
    parameter string PARAM_FILE = "",
    parameter real   STEP_NS = 0.05,
    parameter int    SEED = 1,
    parameter int    MISMATCH = 1
) (
    input  real  rf_i,
    input  real  rf_q,
    input  logic en_bias,
    input  logic en_rf,
    output real  bb_i,
    output real  bb_q,
    output real  idd
);

  localparam real PI = 3.14159265358979;
  localparam int  PARAM_COUNT = 20;

  real direct_re, direct_im, resonant_re, resonant_im, pole_re, pole_im, iip3, noise_density;
  real i_gain, i_pole, q_gain, q_pole, q_phase, iq_gain_sigma, iq_phase_sigma;
  real idd_off, idd_bias, idd_active, t_bias, t_rf;
  real noise_scale = 1.0;
  int  mismatch = MISMATCH;
  real q_gain_error_db = 0.0, q_phase_error_deg = 0.0;
  int  seed = SEED;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic int param_index(string name);
    string names[PARAM_COUNT] = '{
        "lna_direct_re", "lna_direct_im", "lna_resonant_re", "lna_resonant_im", "lna_pole_hz", "lna_pole_imag_hz",
        "iip3_port_v", "noise_port_v_rthz",
        "i_gain", "i_pole_hz", "q_gain", "q_pole_hz", "q_phase_deg",
        "iq_gain_sigma_db", "iq_phase_sigma_deg",
        "idd_off_a", "idd_bias_a", "idd_active_a", "t_bias_s", "t_rf_s"};
    for (int k = 0; k < PARAM_COUNT; k++) if (names[k] == name) return k;
    return -1;
  endfunction

  // Read the parameter file of one corner
  initial begin
    string path, line, name;
    real value;
    int fd, index;
    bit [PARAM_COUNT-1:0] found;

    found = '0;
    path = PARAM_FILE;
    void'($value$plusargs("umbrx_params=%s", path));
    void'($value$plusargs("umbrx_noise_scale=%f", noise_scale));
    void'($value$plusargs("umbrx_mismatch=%d", mismatch));
    if (path == "") $fatal(1, "umbrx_fe: no parameter file (+umbrx_params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "umbrx_fe: cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "umbrx_fe: unreadable line in %s: %s", path, line);
      index = param_index(name);
      case (index)
        0: direct_re = value;
        1: direct_im = value;
        2: resonant_re = value;
        3: resonant_im = value;
        4: pole_re = value;
        5: pole_im = value;
        6: iip3 = value;
        7: noise_density = value;
        8: i_gain = value;
        9: i_pole = value;
        10: q_gain = value;
        11: q_pole = value;
        12: q_phase = value * PI / 180.0;
        13: iq_gain_sigma = value;
        14: iq_phase_sigma = value;
        15: idd_off = value;
        16: idd_bias = value;
        17: idd_active = value;
        18: t_bias = value;
        19: t_rf = value;
        default: $fatal(1, "umbrx_fe: unknown parameter %s in %s", name, path);
      endcase
      if (found[index]) $fatal(1, "umbrx_fe: %s is given twice in %s", name, path);
      found[index] = 1'b1;
    end
    $fclose(fd);
    if (~&found) $fatal(1, "umbrx_fe: %s lacks %0d of the %0d parameters", path, PARAM_COUNT - $countones(found), PARAM_COUNT);
    if (iq_gain_sigma < 0.0 || iq_phase_sigma < 0.0) $fatal(1, "umbrx_fe: negative I/Q sigma in %s", path);

    // Draw this part's I/Q errors once, before the noise takes the seed
    // MISMATCH = 0 or +umbrx_mismatch=0 keeps the nominal part.
    if (mismatch != 0) begin
      q_gain_error_db = iq_gain_sigma * gaussian();
      q_phase_error_deg = iq_phase_sigma * gaussian();
      q_gain *= 10.0 ** (q_gain_error_db / 20.0);
      q_phase += q_phase_error_deg * PI / 180.0;
      $display("umbrx_fe: seed %0d gives I/Q errors of %.4f dB and %.4f deg about the nominal part",
               SEED, q_gain_error_db, q_phase_error_deg);
    end
  end

  real dt;
  real x_i, x_q, n_i, n_q;
  real r_i = 0.0, r_q = 0.0, v_i, v_q;
  real y_i = 0.0, y_q = 0.0;
  real bias_level = 0.0, rf_level = 0.0;
  real idd_state = 0.0;

  function automatic real settle_step(real settle_time);
    // first order, within 1 % after settle_time
    return 1.0 - $exp(-dt * $ln(100.0) / settle_time);
  endfunction

  initial dt = STEP_NS * 1.0e-9;

  always #(STEP_NS) begin : step
    real magnitude2, compression, decay, step_re, step_im, drive_re, drive_im;
    real next_i, next_q, i_raw, q_raw, target;

    // Power states: off, bias only, active
    bias_level += ((en_bias ? 1.0 : 0.0) - bias_level) * settle_step(t_bias);
    rf_level += ((en_bias && en_rf ? bias_level : 0.0) - rf_level) * settle_step(t_rf);
    target = !en_bias ? idd_off : (!en_rf ? idd_bias : idd_active);
    idd_state += (target - idd_state) * settle_step(en_rf ? t_rf : t_bias);
    idd = idd_state;

    // Port voltage plus the added noise, sigma^2 = density^2 x sample rate
    n_i = noise_scale * noise_density * $sqrt(1.0 / dt) * gaussian();
    n_q = noise_scale * noise_density * $sqrt(1.0 / dt) * gaussian();
    x_i = rf_i + n_i;
    x_q = rf_q + n_q;

    // Third-order term: x (1 - |x|^2 / A_iip3^2), held at its peak beyond A_iip3 / sqrt(3)
    magnitude2 = x_i * x_i + x_q * x_q;
    if (magnitude2 > iip3 * iip3 / 3.0) compression = (2.0 / 3.0) * iip3 / $sqrt(3.0 * magnitude2);
    else compression = 1.0 - magnitude2 / (iip3 * iip3);
    x_i *= compression;
    x_q *= compression;

    // LNA about the LO: direct + resonant / (1 + j f / pole), one step of the exact response
    decay = $exp(-2.0 * PI * pole_re * dt);
    step_re = decay * $cos(2.0 * PI * pole_im * dt);
    step_im = -decay * $sin(2.0 * PI * pole_im * dt);
    drive_re = resonant_re * x_i - resonant_im * x_q;
    drive_im = resonant_re * x_q + resonant_im * x_i;
    next_i = step_re * r_i - step_im * r_q + (1.0 - step_re) * drive_re + step_im * drive_im;
    next_q = step_re * r_q + step_im * r_i + (1.0 - step_re) * drive_im - step_im * drive_re;
    r_i = next_i;
    r_q = next_q;
    v_i = direct_re * x_i - direct_im * x_q + r_i;
    v_q = direct_re * x_q + direct_im * x_i + r_q;

    // Down-conversion: I in phase, Q lagging by 90 degrees plus its phase error
    i_raw = v_i;
    q_raw = -v_i * $sin(q_phase) + v_q * $cos(q_phase);

    // Baseband pole of each channel
    y_i += (rf_level * i_gain * i_raw - y_i) * (1.0 - $exp(-2.0 * PI * i_pole * dt));
    y_q += (rf_level * q_gain * q_raw - y_q) * (1.0 - $exp(-2.0 * PI * q_pole * dt));

    // Outputs pulled to ground while the RF blocks are off
    bb_i = (en_bias && en_rf) ? y_i : 0.0;
    bb_q = (en_bias && en_rf) ? y_q : 0.0;
  end

endmodule
