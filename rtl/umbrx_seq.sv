// umbrx wake-up sequencer

`timescale 1ns / 1ps

module umbrx_seq #(
    parameter int RF_CYCLES = 24,
    parameter logic [5:0] BIAS_CYCLES_RESET = 6'd12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       cfg_write,
    input  logic [5:0] cfg_bias_cycles,
    output logic       en_bias,
    output logic       en_rf,
    output logic       ready
);

  // State is the output pattern itself, so every output is a flop
  typedef enum logic [2:0] {
    OFF   = 3'b000,
    BIAS  = 3'b001,
    RF    = 3'b011,
    READY = 3'b111
  } state_t;

  state_t     state;
  logic [1:0] wake_sync;
  logic [5:0] bias_cycles;
  logic [5:0] count;

  // Synchronise wake
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wake_sync <= 2'b00;
    else        wake_sync <= {wake_sync[0], wake};
  end

  // Hold the bias wait
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         bias_cycles <= BIAS_CYCLES_RESET;
    else if (cfg_write) bias_cycles <= cfg_bias_cycles;
  end

  // Step through the power-up order
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else if (!wake_sync[1]) begin
      state <= OFF;
      count <= '0;
    end else begin
      case (state)
        OFF: begin
          state <= BIAS;
          count <= (bias_cycles == 6'd0) ? 6'd0 : bias_cycles - 6'd1;
        end
        BIAS: begin
          if (count == 6'd0) begin
            state <= RF;
            count <= 6'(RF_CYCLES - 1);
          end else begin
            count <= count - 6'd1;
          end
        end
        RF: begin
          if (count == 6'd0) state <= READY;
          else               count <= count - 6'd1;
        end
        READY:   state <= READY;
        default: state <= OFF;
      endcase
    end
  end

  assign {ready, en_rf, en_bias} = state;

endmodule
