// umbrx sequencer and model testbench

`timescale 1ns / 1ps

module umbrx_seq_tb;

  localparam real CLOCK_PERIOD = 1000.0 / 48.0;
  localparam real SETTLE = 1.0;
  localparam int  RF_CYCLES = 24;
  localparam int  RESET_BIAS_CYCLES = 12;
  localparam int  EDGE_LIMIT = 4000;
  localparam real PI = 3.14159265358979;

  // Tone and gain measurement
  localparam real STEP = 0.05;
  localparam real TONE_HZ = 50.0e6;
  localparam real TONE_V = 1.0e-3;
  localparam int  TONE_PERIODS = 10;
  localparam int  TONE_SAMPLES = $rtoi(TONE_PERIODS / TONE_HZ / (STEP * 1.0e-9) + 0.5);
  localparam int  GAIN_SETTLE_EDGES = 12;
  localparam real GAIN_TOLERANCE_DB = 0.2;

  // Output indices
  localparam int BIAS_OUT = 0, RF_OUT = 1, READY_OUT = 2;
  localparam logic [2:0] OFF = 3'b000, BIAS = 3'b001, RF = 3'b011, READY = 3'b111;

  // Cases that must reach their state
  localparam int CASE_COUNT = 13;
  localparam int IDLE = 0, PHASE = 1, COUNT_0 = 2, COUNT_1 = 3, COUNT_12 = 4, COUNT_63 = 5,
                 WRITE_IN_BIAS = 6, FALL_OFF = 7, FALL_BIAS = 8, FALL_RF = 9, FALL_READY = 10,
                 RESET_IN_RF = 11, GAIN = 12;

  string case_names[CASE_COUNT] = '{
      "idle after reset", "wake phase", "count 0", "count 1", "count 12", "count 63",
      "write during BIAS", "wake falls in OFF", "wake falls in BIAS", "wake falls in RF",
      "wake falls in READY", "reset during RF", "baseband gain"};
  int case_needed[CASE_COUNT] = '{1, 8, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 2};
  int case_hits[CASE_COUNT];
  string output_names[3] = '{"en_bias", "en_rf", "ready"};
  real wake_offsets[8] = '{0.4, 3.3, 6.2, 9.1, 12.0, 14.9, 17.8, 20.6};
  int  written_counts[4] = '{0, 1, 12, 63};

  logic clk = 1'b0, rst_n = 1'b0, wake = 1'b0, cfg_write = 1'b0;
  logic [5:0] cfg_bias_cycles = 6'd0;
  logic en_bias, en_rf, ready;
  real rf_i = 0.0, rf_q = 0.0;
  real bb_i, bb_q, idd;
  wire [2:0] outputs = {ready, en_rf, en_bias};

  umbrx_seq dut (
      .clk, .rst_n, .wake, .cfg_write, .cfg_bias_cycles,
      .en_bias, .en_rf, .ready
  );

  umbrx_fe #(.STEP_NS(STEP)) model (
      .rf_i, .rf_q, .en_bias, .en_rf,
      .bb_i, .bb_q, .idd
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  int edges = 0;
  always @(posedge clk) edges++;

  // Count and print failures
  int failures = 0, checks = 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) fail(what);
  endtask

  function automatic string state_name(logic [2:0] pattern);
    case (pattern)
      OFF:     return "OFF";
      BIAS:    return "BIAS";
      RF:      return "RF";
      READY:   return "READY";
      default: return $sformatf("invalid %b", pattern);
    endcase
  endfunction

  // Record every output edge
  int  rise_edge[3], fall_edge[3];
  real rise_time[3], fall_time[3];
  logic [2:0] last_outputs = 3'bxxx;

  initial for (int k = 0; k < 3; k++) begin
    rise_time[k] = -1.0;
    fall_time[k] = -1.0;
  end

  always @(en_bias or en_rf or ready) begin : track
    logic [2:0] now_outputs;
    now_outputs = {ready, en_rf, en_bias};
    for (int k = 0; k < 3; k++) begin
      if (now_outputs[k] === 1'b1 && last_outputs[k] !== 1'b1) begin
        rise_edge[k] = edges;
        rise_time[k] = $realtime;
      end
      if (now_outputs[k] === 1'b0 && last_outputs[k] !== 1'b0) begin
        fall_edge[k] = edges;
        fall_time[k] = $realtime;
      end
    end
    last_outputs = now_outputs;
  end

  // Check the cumulative outputs at every clock
  always @(negedge clk) begin : cumulative
    logic [2:0] now_outputs;
    now_outputs = {ready, en_rf, en_bias};
    check(now_outputs === OFF || now_outputs === BIAS || now_outputs === RF || now_outputs === READY,
          $sformatf("outputs (ready, en_rf, en_bias) %b, expected 000, 001, 011 or 111", now_outputs));
  end

  // Read the model parameters that set the gain
  real direct_re, direct_im, resonant_re, resonant_im, pole_re, pole_im, iip3, i_gain, i_pole, q_gain, q_pole;

  task automatic read_params();
    string path, line, name;
    real value;
    int fd, found;

    found = 0;
    if (!$value$plusargs("umbrx_params=%s", path)) begin
      fail("no model parameter file, expected +umbrx_params=FILE");
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        fail($sformatf("unreadable line in %s: %s", path, line));
        continue;
      end
      found++;
      if (name == "lna_direct_re") direct_re = value;
      else if (name == "lna_direct_im") direct_im = value;
      else if (name == "lna_resonant_re") resonant_re = value;
      else if (name == "lna_resonant_im") resonant_im = value;
      else if (name == "lna_pole_hz") pole_re = value;
      else if (name == "lna_pole_imag_hz") pole_im = value;
      else if (name == "iip3_port_v") iip3 = value;
      else if (name == "i_gain") i_gain = value;
      else if (name == "i_pole_hz") i_pole = value;
      else if (name == "q_gain") q_gain = value;
      else if (name == "q_pole_hz") q_pole = value;
      else found--;
    end
    $fclose(fd);
    check(found == 11, $sformatf("%s gives %0d of the 11 gain parameters, expected all", path, found));
    check(TONE_V * TONE_V < iip3 * iip3 / 3.0, "tone below the model's compression peak");
    $display("model parameters from %s", path);
  endtask

  // Expected gain from the port to one baseband output
  function automatic real expected_gain_db(real channel_gain, real channel_pole);
    real pole2, den_re, den_im, den2, lna_re, lna_im, lna;

    // LNA: direct + resonant / (1 + j f / pole)
    pole2 = pole_re * pole_re + pole_im * pole_im;
    den_re = 1.0 + TONE_HZ * pole_im / pole2;
    den_im = TONE_HZ * pole_re / pole2;
    den2 = den_re * den_re + den_im * den_im;
    lna_re = direct_re + (resonant_re * den_re + resonant_im * den_im) / den2;
    lna_im = direct_im + (resonant_im * den_re - resonant_re * den_im) / den2;
    lna = $sqrt(lna_re * lna_re + lna_im * lna_im) * (1.0 - TONE_V * TONE_V / (iip3 * iip3));
    return 20.0 * $log10(lna * channel_gain / $sqrt(1.0 + (TONE_HZ / channel_pole) ** 2));
  endfunction

  // Drive the tone half a step away from the model's updates
  initial begin
    #(STEP / 2.0);
    forever begin
      rf_i = TONE_V * $cos(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
      rf_q = TONE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
      #(STEP);
    end
  end

  // Sample the baseband between model updates
  // A violation is counted once per interval, so a stuck output does not flood the log.
  int  silent_samples = 0, silent_bias_samples = 0;
  int  tone_count = 0;
  bit  tone_on = 1'b0;
  real sum_i_re, sum_i_im, sum_q_re, sum_q_im;

  initial begin : baseband
    bit gate_now, gate_before, loud, loud_before;
    real phase;

    gate_before = 1'b0;
    loud_before = 1'b0;
    #(STEP * 0.8);
    forever begin
      gate_now = en_bias === 1'b1 && en_rf === 1'b1;
      if (!gate_now && !gate_before) begin
        silent_samples++;
        if (en_bias === 1'b1) silent_bias_samples++;
        loud = bb_i != 0.0 || bb_q != 0.0;
        checks++;
        if (loud && !loud_before)
          fail($sformatf("baseband %g V, %g V while en_rf is low, expected exactly 0", bb_i, bb_q));
        loud_before = loud;
      end else begin
        loud_before = 1'b0;
      end
      gate_before = gate_now;

      if (tone_on && tone_count < TONE_SAMPLES) begin
        phase = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
        sum_i_re += bb_i * $cos(phase);
        sum_i_im -= bb_i * $sin(phase);
        sum_q_re += bb_q * $cos(phase);
        sum_q_im -= bb_q * $sin(phase);
        tone_count++;
      end
      #(STEP);
    end
  end

  // Measure both baseband amplitudes over whole tone periods
  task automatic measure_gain(string label);
    real start, amplitude_i, amplitude_q, measured_i, measured_q, wanted_i, wanted_q;

    repeat (GAIN_SETTLE_EDGES) @(posedge clk);
    start = $realtime;
    sum_i_re = 0.0;
    sum_i_im = 0.0;
    sum_q_re = 0.0;
    sum_q_im = 0.0;
    tone_count = 0;
    tone_on = 1'b1;
    wait (tone_count == TONE_SAMPLES);
    tone_on = 1'b0;

    check(ready === 1'b1 && fall_time[READY_OUT] < rise_time[READY_OUT],
          $sformatf("%s: ready fell during the gain measurement, expected it held", label));
    amplitude_i = 2.0 * $sqrt(sum_i_re ** 2 + sum_i_im ** 2) / TONE_SAMPLES;
    amplitude_q = 2.0 * $sqrt(sum_q_re ** 2 + sum_q_im ** 2) / TONE_SAMPLES;
    if (amplitude_i <= 0.0 || amplitude_q <= 0.0) begin
      fail($sformatf("%s: baseband silent after ready, expected the tone", label));
      return;
    end
    measured_i = 20.0 * $log10(amplitude_i / TONE_V);
    measured_q = 20.0 * $log10(amplitude_q / TONE_V);
    wanted_i = expected_gain_db(i_gain, i_pole);
    wanted_q = expected_gain_db(q_gain, q_pole);
    check($abs(measured_i - wanted_i) <= GAIN_TOLERANCE_DB,
          $sformatf("%s: I gain %.3f dB, expected %.3f dB within %.1f dB", label, measured_i, wanted_i, GAIN_TOLERANCE_DB));
    check($abs(measured_q - wanted_q) <= GAIN_TOLERANCE_DB,
          $sformatf("%s: Q gain %.3f dB, expected %.3f dB within %.1f dB", label, measured_q, wanted_q, GAIN_TOLERANCE_DB));
    $display("  %s: I gain %.3f dB (expected %.3f), Q gain %.3f dB (expected %.3f), %0d samples from %.1f ns",
             label, measured_i, wanted_i, measured_q, wanted_q, TONE_SAMPLES, start);
    case_hits[GAIN]++;
  endtask

  // Sequence steps
  int  wake_edge, fall_at, write_edge;
  real wake_time, fall_at_time;

  task automatic start_case(string label);
    wake = 1'b0;
    repeat (6) @(posedge clk);
    #(SETTLE);
    check(outputs === OFF, $sformatf("%s: outputs %b at the start, expected OFF", label, outputs));
    $display("case %s", label);
  endtask

  task automatic write_count(logic [5:0] count);
    @(posedge clk);
    #(CLOCK_PERIOD / 4.0);
    cfg_bias_cycles = count;
    cfg_write = 1'b1;
    @(posedge clk);
    write_edge = edges;
    #(CLOCK_PERIOD / 4.0);
    cfg_write = 1'b0;
    cfg_bias_cycles = ~count;
  endtask

  task automatic raise_wake(real offset);
    @(posedge clk);
    #(offset);
    wake = 1'b1;
    wake_edge = edges;
    wake_time = $realtime;
  endtask

  // Wait for one output to rise and check its edge count
  task automatic expect_rise(int index, int from_edge, string from_name, int low, int high,
                             string label, output bit reached);
    while (outputs[index] !== 1'b1 && edges - from_edge <= high) begin
      @(posedge clk);
      #(SETTLE);
    end
    reached = outputs[index] === 1'b1;
    if (!reached)
      fail($sformatf("%s: %s still low %0d edges after %s, expected it high after %0d", label,
                     output_names[index], edges - from_edge, from_name, high));
    else if (low == high)
      check(rise_edge[index] - from_edge == low,
            $sformatf("%s: %s rose %0d edges after %s, expected %0d", label, output_names[index],
                      rise_edge[index] - from_edge, from_name, low));
    else
      check(rise_edge[index] - from_edge >= low && rise_edge[index] - from_edge <= high,
            $sformatf("%s: %s rose %0d edges after %s, expected %0d to %0d", label,
                      output_names[index], rise_edge[index] - from_edge, from_name, low, high));
  endtask

  // Raise wake and follow the whole power-up
  task automatic power_up(real offset, int bias_cycles, string label, output bit reached);
    bit ok;

    reached = 1'b0;
    raise_wake(offset);
    expect_rise(BIAS_OUT, wake_edge, "wake", 3, 4, label, ok);
    if (!ok) return;
    expect_rise(RF_OUT, rise_edge[BIAS_OUT], "en_bias", bias_cycles, bias_cycles, label, ok);
    if (!ok) return;
    expect_rise(READY_OUT, rise_edge[RF_OUT], "en_rf", RF_CYCLES, RF_CYCLES, label, ok);
    if (!ok) return;
    reached = 1'b1;

    check(rise_edge[READY_OUT] - wake_edge >= 39 - RESET_BIAS_CYCLES + bias_cycles
          && rise_edge[READY_OUT] - wake_edge <= 40 - RESET_BIAS_CYCLES + bias_cycles,
          $sformatf("%s: ready rose %0d edges after wake, expected %0d to %0d", label,
                    rise_edge[READY_OUT] - wake_edge, 39 - RESET_BIAS_CYCLES + bias_cycles,
                    40 - RESET_BIAS_CYCLES + bias_cycles));
    for (int k = 0; k < 3; k++)
      check(fall_time[k] < rise_time[k],
            $sformatf("%s: %s fell during power-up, expected it held", label, output_names[k]));
    $display("  %s: en_bias +%0d edges after wake, en_rf +%0d after en_bias, ready +%0d after en_rf, ready %.1f ns after wake",
             label, rise_edge[BIAS_OUT] - wake_edge, rise_edge[RF_OUT] - rise_edge[BIAS_OUT],
             rise_edge[READY_OUT] - rise_edge[RF_OUT], rise_time[READY_OUT] - wake_time);
  endtask

  // Drop wake in a given state and check that every output falls together
  // In OFF, en_bias may still rise from the wake pulse, and must then fall on time.
  task automatic drop_wake(real offset, logic [2:0] expected, string label, output bit reached);
    logic [2:0] at_fall, involved;
    int together;

    @(posedge clk);
    #(offset);
    at_fall = outputs;
    wake = 1'b0;
    fall_at = edges;
    fall_at_time = $realtime;
    reached = at_fall === expected;
    if (!reached)
      fail($sformatf("%s: state %s when wake fell, expected %s", label, state_name(at_fall), state_name(expected)));

    repeat (10) @(posedge clk);
    #(SETTLE);
    check(outputs === OFF, $sformatf("%s: outputs %b 10 edges after wake fell, expected OFF", label, outputs));
    together = -1;
    for (int k = 0; k < 3; k++) begin
      involved[k] = at_fall[k] === 1'b1 || rise_time[k] > fall_at_time;
      if (rise_time[k] > fall_at_time)
        check(k == BIAS_OUT && expected === OFF,
              $sformatf("%s: %s rose after wake fell, expected no rise", label, output_names[k]));
      if (!involved[k]) continue;
      check(fall_time[k] > fall_at_time && fall_edge[k] - fall_at >= 3 && fall_edge[k] - fall_at <= 4,
            $sformatf("%s: %s fell %0d edges after wake, expected 3 to 4", label, output_names[k],
                      fall_edge[k] - fall_at));
      if (together < 0) together = fall_edge[k];
      else
        check(fall_edge[k] == together,
              $sformatf("%s: %s fell at edge %0d, expected edge %0d with the other outputs", label,
                        output_names[k], fall_edge[k], together));
    end
    if (reached)
      $display("  %s: wake fell in %s, outputs off %0d edges later", label, state_name(at_fall),
               together < 0 ? 0 : together - fall_at);
  endtask

  // Stop after a fixed number of edges
  initial begin
    repeat (EDGE_LIMIT) @(posedge clk);
    fail($sformatf("stopped after %0d clock edges, expected the cases to end sooner", EDGE_LIMIT));
    finish_run();
  end

  // Check that every case reached its state
  task automatic finish_run();
    for (int k = 0; k < CASE_COUNT; k++)
      check(case_hits[k] >= case_needed[k],
            $sformatf("case %s reached its state %0d times, expected %0d", case_names[k], case_hits[k],
                      case_needed[k]));
    check(silent_bias_samples > 0, "baseband never sampled in BIAS, expected silent samples there");
    $display("baseband samples checked silent: %0d, of them in BIAS: %0d", silent_samples, silent_bias_samples);
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin : cases
    bit ok, ok_next;
    logic [2:0] at_reset;
    int reset_edge, release_edge;
    real reset_time;

    read_params();

    // Hold wake low after reset
    $display("case idle after reset");
    repeat (3) @(posedge clk);
    check(outputs === OFF, $sformatf("outputs %b in reset, expected OFF", outputs));
    #(CLOCK_PERIOD / 3.0);
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #(SETTLE);
      check(outputs === OFF, $sformatf("outputs %b with wake low, expected OFF", outputs));
    end
    case_hits[IDLE]++;

    // Wake at several clock phases with the reset count
    foreach (wake_offsets[n]) begin
      start_case($sformatf("wake phase %.1f ns", wake_offsets[n]));
      power_up(wake_offsets[n], RESET_BIAS_CYCLES, $sformatf("phase %.1f ns", wake_offsets[n]), ok);
      if (!ok) continue;
      case_hits[PHASE]++;
      if (n == 0) measure_gain("default count");
      drop_wake(wake_offsets[$size(wake_offsets) - 1 - n], READY, $sformatf("phase %.1f ns", wake_offsets[n]), ok);
      if (ok) case_hits[FALL_READY]++;
    end

    // Write each count through cfg_write
    foreach (written_counts[n]) begin
      start_case($sformatf("count %0d", written_counts[n]));
      write_count(written_counts[n]);
      power_up(5.0 + 3.0 * n, written_counts[n] == 0 ? 1 : written_counts[n],
               $sformatf("count %0d", written_counts[n]), ok);
      if (!ok) continue;
      case_hits[COUNT_0 + n]++;
      if (written_counts[n] == 63) measure_gain("count 63");
      drop_wake(8.0, READY, $sformatf("count %0d", written_counts[n]), ok);
    end

    // Write a new count during BIAS
    start_case("write during BIAS");
    write_count(20);
    raise_wake(11.0);
    expect_rise(BIAS_OUT, wake_edge, "wake", 3, 4, "write during BIAS", ok);
    repeat (3) @(posedge clk);
    write_count(5);
    #(SETTLE);
    ok = ok && outputs === BIAS;
    if (!ok) fail($sformatf("write during BIAS: state %s after the write, expected BIAS", state_name(outputs)));
    expect_rise(RF_OUT, rise_edge[BIAS_OUT], "en_bias", 20, 20, "count in progress", ok_next);
    expect_rise(READY_OUT, rise_edge[RF_OUT], "en_rf", RF_CYCLES, RF_CYCLES, "count in progress", ok_next);
    $display("  count in progress: 5 written %0d edges into BIAS, en_rf +%0d edges after en_bias",
             write_edge - rise_edge[BIAS_OUT], rise_edge[RF_OUT] - rise_edge[BIAS_OUT]);
    drop_wake(2.0, READY, "count in progress", ok_next);
    start_case("count written during BIAS, next wake");
    power_up(16.0, 5, "next wake", ok_next);
    if (ok && ok_next) case_hits[WRITE_IN_BIAS]++;
    drop_wake(2.0, READY, "next wake", ok_next);

    // Drop wake in each state
    write_count(RESET_BIAS_CYCLES);
    start_case("wake falls in OFF");
    raise_wake(9.0);
    drop_wake(9.0, OFF, "fall in OFF", ok);
    check(rise_time[BIAS_OUT] > wake_time && rise_edge[BIAS_OUT] - wake_edge >= 3 && rise_edge[BIAS_OUT] - wake_edge <= 4,
          $sformatf("fall in OFF: en_bias rose %0d edges after wake, expected 3 to 4", rise_edge[BIAS_OUT] - wake_edge));
    if (ok) case_hits[FALL_OFF]++;

    start_case("wake falls in BIAS");
    raise_wake(4.0);
    expect_rise(BIAS_OUT, wake_edge, "wake", 3, 4, "fall in BIAS", ok);
    repeat (4) @(posedge clk);
    drop_wake(13.0, BIAS, "fall in BIAS", ok);
    if (ok) case_hits[FALL_BIAS]++;

    start_case("wake falls in RF");
    raise_wake(15.0);
    expect_rise(BIAS_OUT, wake_edge, "wake", 3, 4, "fall in RF", ok);
    expect_rise(RF_OUT, rise_edge[BIAS_OUT], "en_bias", RESET_BIAS_CYCLES, RESET_BIAS_CYCLES, "fall in RF", ok);
    repeat (6) @(posedge clk);
    drop_wake(1.0, RF, "fall in RF", ok);
    if (ok) case_hits[FALL_RF]++;

    // Reset during RF, then power up again at the reset count
    start_case("reset during RF");
    write_count(30);
    raise_wake(7.0);
    expect_rise(BIAS_OUT, wake_edge, "wake", 3, 4, "reset during RF", ok);
    expect_rise(RF_OUT, rise_edge[BIAS_OUT], "en_bias", 30, 30, "reset during RF", ok);
    repeat (5) @(posedge clk);
    #(7.0);
    at_reset = outputs;
    rst_n = 1'b0;
    reset_edge = edges;
    reset_time = $realtime;
    #0.001;
    if (at_reset !== RF)
      fail($sformatf("reset during RF: state %s when rst_n fell, expected RF", state_name(at_reset)));
    check(outputs === OFF, $sformatf("reset during RF: outputs %b 1 ps after rst_n fell, expected OFF", outputs));
    check(edges == reset_edge && fall_time[BIAS_OUT] == reset_time && fall_time[RF_OUT] == reset_time,
          "reset during RF: en_bias and en_rf fell with rst_n, expected no clock edge between");
    repeat (3) begin
      @(posedge clk);
      #(SETTLE);
      check(outputs === OFF, $sformatf("reset during RF: outputs %b in reset with wake high, expected OFF", outputs));
    end
    #(5.0);
    rst_n = 1'b1;
    release_edge = edges;
    $display("  reset during RF: outputs off at once, rst_n released with wake high");
    expect_rise(BIAS_OUT, release_edge, "rst_n release", 3, 4, "after reset", ok_next);
    expect_rise(RF_OUT, rise_edge[BIAS_OUT], "en_bias", RESET_BIAS_CYCLES, RESET_BIAS_CYCLES, "reset count", ok_next);
    expect_rise(READY_OUT, rise_edge[RF_OUT], "en_rf", RF_CYCLES, RF_CYCLES, "after reset", ok_next);
    if (ok && at_reset === RF && ok_next) case_hits[RESET_IN_RF]++;
    drop_wake(3.0, READY, "after reset", ok_next);

    finish_run();
  end

endmodule
