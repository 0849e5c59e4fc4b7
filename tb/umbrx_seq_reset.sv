// umbrx sequencer reset test

`timescale 1ns / 1ps

module umbrx_seq_reset;

  localparam real CLOCK_PERIOD = 1000.0 / 48.0;
  localparam int  READY_LIMIT = 60;

  logic clk = 1'bx, rst_n = 1'bx, wake = 1'bx, cfg_write = 1'bx;
  logic [5:0] cfg_bias_cycles = 6'bxxxxxx;
  logic en_bias, en_rf, ready;

  umbrx_seq dut (
      .clk, .rst_n, .wake, .cfg_write, .cfg_bias_cycles,
      .en_bias, .en_rf, .ready
  );

  // Count unknown outputs from the first reset on
  int unknowns = 0, samples = 0, reached = 0;
  bit sampling = 1'b0;

  task automatic sample_outputs();
    logic [2:0] now_outputs;
    now_outputs = {ready, en_rf, en_bias};
    samples++;
    for (int k = 0; k < 3; k++)
      if (now_outputs[k] !== 1'b0 && now_outputs[k] !== 1'b1) begin
        unknowns++;
        $display("unknown output at %0.3f ns: (ready, en_rf, en_bias) %b", $realtime, now_outputs);
      end
  endtask

  // Sample just after every clock edge and three times between
  initial begin
    wait (sampling);
    forever begin
      @(clk);
      #0.01 sample_outputs();
      repeat (3) #(CLOCK_PERIOD / 8.0) sample_outputs();
    end
  end

  // Sample at every output change
  always @(en_bias or en_rf or ready) if (sampling) #0 sample_outputs();

  // Start the clock while reset is held
  initial begin
    #12.0;
    clk = 1'b0;
    forever #(CLOCK_PERIOD / 2.0) clk = ~clk;
  end

  // Raise wake, wait for ready, then drop wake
  task automatic wake_cycle(real offset, int hold_edges, string label);
    int waited;

    @(posedge clk);
    #(offset);
    wake = 1'b1;
    waited = 0;
    while (ready !== 1'b1 && waited < READY_LIMIT) begin
      @(posedge clk);
      waited++;
      #1.0;
    end
    if (ready === 1'b1) begin
      reached++;
      $display("%s: ready %0d edges after wake", label, waited);
    end else begin
      $display("%s: no ready within %0d edges", label, READY_LIMIT);
    end
    repeat (hold_edges) @(posedge clk);
    #(offset);
    wake = 1'b0;
    repeat (8) @(posedge clk);
  endtask

  initial begin
    $display("inputs unknown before reset");
    #5.0;
    rst_n = 1'b0;
    #0.01;
    sampling = 1'b1;
    sample_outputs();

    // Hold reset with wake and cfg_write still unknown
    repeat (3) @(posedge clk);
    #3.0;
    wake = 1'b0;
    cfg_write = 1'b0;
    repeat (2) @(posedge clk);
    #7.0;
    rst_n = 1'b1;
    $display("reset released, cfg_bias_cycles left unknown");

    wake_cycle(2.0, 4, "wake 1");
    wake_cycle(15.0, 0, "wake 2");

    // Write a short count, then leave the data lines unknown again
    @(posedge clk);
    #5.0;
    cfg_bias_cycles = 6'd3;
    cfg_write = 1'b1;
    @(posedge clk);
    #5.0;
    cfg_write = 1'b0;
    cfg_bias_cycles = 6'bxxxxxx;
    wake_cycle(9.0, 2, "wake 3 after a write");

    // Assert reset in READY and make wake and cfg_write unknown
    @(posedge clk);
    #4.0;
    wake = 1'b1;
    repeat (40) @(posedge clk);
    if (ready === 1'b1) reached++;
    #6.0;
    rst_n = 1'b0;
    wake = 1'bx;
    cfg_write = 1'bx;
    $display("reset asserted in READY");
    repeat (3) @(posedge clk);
    #3.0;
    wake = 1'b0;
    cfg_write = 1'b0;
    @(posedge clk);
    #8.0;
    rst_n = 1'b1;
    wake_cycle(12.0, 3, "wake 4 after the second reset");

    $display("samples taken: %0d, wake cycles that reached ready: %0d of 5", samples, reached);
    if (reached != 5 || samples == 0)
      $fatal(1, "reset test incomplete, every wake cycle must reach ready");
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
