// umbrx model tone bench

`timescale 1ns / 1ps

module umbrx_fe_tones;

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 0.05;

  real rf_i = 0.0, rf_q = 0.0, bb_i, bb_q, idd;
  logic en_bias = 1'b0, en_rf = 1'b0;
  real frequency1 = 50e6, frequency2 = 60e6, amplitude1 = 2e-3, amplitude2 = 0.0;
  real settle_ns = 2000.0, record_ns = 40.0;
  string path;
  int fd;

  umbrx_fe #(.STEP_NS(STEP_NS)) dut (.*);

  initial begin
    path = "tones.txt";
    void'($value$plusargs("frequency1=%f", frequency1));
    void'($value$plusargs("frequency2=%f", frequency2));
    void'($value$plusargs("amplitude1=%f", amplitude1));
    void'($value$plusargs("amplitude2=%f", amplitude2));
    void'($value$plusargs("settle_ns=%f", settle_ns));
    void'($value$plusargs("record_ns=%f", record_ns));
    void'($value$plusargs("out=%s", path));
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "umbrx_fe_tones: cannot write %s", path);
    $fwrite(fd, "time rf_i rf_q bb_i bb_q\n");

    // Enable both states at once and let the model settle
    en_bias = 1'b1;
    en_rf = 1'b1;
    #(settle_ns);

    // Record once a step, between the model's update and the next input
    #(STEP_NS / 4.0);
    repeat ($rtoi(record_ns / STEP_NS + 0.5) + 1) begin
      $fwrite(fd, "%.6e %.9e %.9e %.9e %.9e\n", $realtime * 1e-9, rf_i, rf_q, bb_i, bb_q);
      #(STEP_NS);
    end
    $fclose(fd);
    $display("umbrx_fe_tones: wrote %s", path);
    $finish;
  end

  // Tones as the complex envelope of the port voltage, half a step off the model's updates
  initial begin
    real t;
    #(STEP_NS / 2.0);
    forever begin
      t = $realtime * 1e-9;
      rf_i = amplitude1 * $cos(2 * PI * frequency1 * t) + amplitude2 * $cos(2 * PI * frequency2 * t);
      rf_q = amplitude1 * $sin(2 * PI * frequency1 * t) + amplitude2 * $sin(2 * PI * frequency2 * t);
      #(STEP_NS);
    end
  end

endmodule
