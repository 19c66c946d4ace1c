// Frequency counter: div_clk edges over a window of ref_clk cycles, checked against limits.
`timescale 1ns / 1ps

module fcount (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        div_clk,
  input  logic [9:0]  window,
  input  logic [15:0] limit_low,
  input  logic [15:0] limit_high,
  output logic [15:0] count,
  output logic        done,
  output logic        pass,
  output logic        too_low,
  output logic        too_high
);

  typedef enum logic [1:0] {IDLE, CLEAR, GATE, SETTLE} state_t;

  state_t      state;
  logic [1:0]  reset_sync;
  logic        reset;
  logic [2:0]  start_sync;
  logic        start_edge;
  logic        clear;          // asynchronous clear of the div_clk domain
  logic        gate;
  logic [9:0]  remaining;
  logic [1:0]  settle;
  logic [15:0] gray_meta;
  logic [15:0] gray_sync;
  logic [15:0] sampled;

  logic        counter_clear;
  logic        gate_meta;
  logic        gate_sync;      // the gate as the counter sees it
  logic [15:0] binary;
  logic [15:0] gray;

  function automatic logic [15:0] gray_to_binary(input logic [15:0] code);
    logic [15:0] value;
    value[15] = code[15];
    for (int bit_index = 14; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    return value;
  endfunction

  // RESET SYNCHRONISER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset = !reset_sync[1];

  // START EDGE
  always_ff @(posedge ref_clk or posedge reset)
    if (reset) start_sync <= '0;
    else       start_sync <= {start_sync[1:0], start};

  assign start_edge = start_sync[1] && !start_sync[2];

  // COUNT SYNCHRONISER
  always_ff @(posedge ref_clk or posedge reset)
    if (reset) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  assign sampled = gray_to_binary(gray_sync);

  // SEQUENCE
  always_ff @(posedge ref_clk or posedge reset)
    if (reset) begin
      state     <= IDLE;
      clear     <= 1'b0;
      gate      <= 1'b0;
      remaining <= '0;
      settle    <= '0;
      count     <= '0;
      done      <= 1'b0;
      pass      <= 1'b0;
      too_low   <= 1'b0;
      too_high  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start_edge) begin
            state     <= CLEAR;
            clear     <= 1'b1;
            remaining <= (window == '0) ? 10'd1 : window;
            done      <= 1'b0;
            pass      <= 1'b0;
            too_low   <= 1'b0;
            too_high  <= 1'b0;
          end

        // The clear is released on the edge that opens the gate. The counter
        // cannot move then, because its synchronised gate is still low.
        CLEAR: begin
          state <= GATE;
          clear <= 1'b0;
          gate  <= 1'b1;
        end

        GATE:
          if (remaining == 10'd1) begin
            state  <= SETTLE;
            gate   <= 1'b0;
            settle <= '0;
          end else begin
            remaining <= remaining - 10'd1;
          end

        // The count and the flags are loaded together, so the sample can hold
        // the count as it stood two cycles after the gate fell while done
        // still rises at S0 + 7 + W. Any div_clk above 50 MHz has landed its
        // last increment by then.
        SETTLE:
          if (settle == 2'd3) begin
            state    <= IDLE;
            count    <= sampled;
            done     <= 1'b1;
            too_low  <= sampled < limit_low;
            too_high <= sampled > limit_high;
            pass     <= !(sampled < limit_low) && !(sampled > limit_high);
          end else begin
            settle <= settle + 2'd1;
          end

        default: state <= IDLE;
      endcase
    end

  // DIV_CLK DOMAIN
  assign counter_clear = clear || reset;

  always_ff @(posedge div_clk or posedge counter_clear)
    if (counter_clear) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      binary    <= '0;
      gray      <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      if (gate_sync) begin
        binary <= binary + 16'd1;
        gray   <= (binary + 16'd1) ^ ((binary + 16'd1) >> 1);
      end
    end

endmodule
