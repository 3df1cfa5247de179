// phetank calibration FSM

`timescale 1ns / 1ps

package cal_fsm_pkg;

  typedef enum logic [2:0] {
    START,
    KICK,
    TRIAL,
    LAST_KICK,
    SETTLE,
    HOLD
  } state_t;

endpackage

module cal_fsm
  import cal_fsm_pkg::*;
(
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic [5:0] code,
  output logic       locked,
  output logic       saturated
);

  localparam logic [5:0] FULL_CODE      = 6'd63;
  localparam logic [4:0] START_CLOCKS   = 5'd30;
  // Kick for 2 clocks only, because a longer kick leaves more swing to settle at a Q of 12
  localparam logic [4:0] KICK_CLOCKS    = 5'd2;
  localparam logic [4:0] TRIAL_CLOCKS   = 5'd28;
  localparam logic [4:0] SAMPLE_CLOCKS  = 5'd8;
  // Settle 21 clocks on the lock code so that LOCKED rises 235 clocks after EN
  localparam logic [4:0] SETTLE_CLOCKS  = 5'd21;
  localparam logic [6:0] LOCK_OFFSET    = 7'd2;

  logic       en_meta;
  logic       rst_n;
  logic       comp_meta;
  logic       comp_sync;

  state_t     state, state_next;
  logic [4:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] result, result_next;
  logic       pass, pass_next;
  logic [5:0] code_next;
  logic       locked_next;
  logic       saturated_next;

  logic [5:0] trial_bit;
  logic [5:0] trial_code;
  logic [6:0] lock_sum;
  logic [5:0] lock_code;
  logic       sampling;
  logic       trial_pass;

  // Synchronise the enable release
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      rst_n   <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      rst_n   <= en_meta;
    end
  end

  // Synchronise the comparator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
    end else begin
      comp_meta <= comp;
      comp_sync <= comp_meta;
    end
  end

  // Derive the trial and lock codes
  assign trial_bit  = 6'd1 << bit_index;
  assign trial_code = result | trial_bit;
  assign lock_sum   = {1'b0, result} + LOCK_OFFSET;
  assign lock_code  = lock_sum[6] ? FULL_CODE : lock_sum[5:0];
  assign sampling   = count >= TRIAL_CLOCKS - SAMPLE_CLOCKS;
  assign trial_pass = pass & comp_sync;

  // Step the search
  always_comb begin
    state_next     = state;
    count_next     = count + 5'd1;
    bit_index_next = bit_index;
    result_next    = result;
    pass_next      = pass;
    code_next      = code;
    locked_next    = locked;
    saturated_next = saturated;

    case (state)
      START: begin
        if (count == START_CLOCKS - 5'd1) begin
          state_next = KICK;
          count_next = '0;
        end
      end

      KICK: begin
        if (count == KICK_CLOCKS - 5'd1) begin
          state_next = TRIAL;
          count_next = '0;
          pass_next  = 1'b1;
          code_next  = trial_code;
        end
      end

      TRIAL: begin
        if (sampling) begin
          pass_next = trial_pass;
        end
        if (count == TRIAL_CLOCKS - 5'd1) begin
          count_next = '0;
          code_next  = FULL_CODE;
          if (!trial_pass) begin
            result_next = trial_code;
          end
          if (bit_index == 3'd0) begin
            state_next = LAST_KICK;
          end else begin
            state_next     = KICK;
            bit_index_next = bit_index - 3'd1;
          end
        end
      end

      LAST_KICK: begin
        if (count == KICK_CLOCKS - 5'd1) begin
          state_next = SETTLE;
          count_next = '0;
          code_next  = lock_code;
        end
      end

      SETTLE: begin
        if (count == SETTLE_CLOCKS - 5'd1) begin
          state_next     = HOLD;
          count_next     = '0;
          locked_next    = 1'b1;
          saturated_next = result == FULL_CODE;
        end
      end

      HOLD: begin
        count_next = count;
      end

      // Return from an unused encoding to the start of a search
      default: begin
        state_next     = START;
        count_next     = '0;
        bit_index_next = 3'd5;
        result_next    = '0;
        pass_next      = 1'b0;
        code_next      = FULL_CODE;
        locked_next    = 1'b0;
        saturated_next = 1'b0;
      end
    endcase
  end

  // Register the state and the outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= START;
      count     <= '0;
      bit_index <= 3'd5;
      result    <= '0;
      pass      <= 1'b0;
      code      <= FULL_CODE;
      locked    <= 1'b0;
      saturated <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      result    <= result_next;
      pass      <= pass_next;
      code      <= code_next;
      locked    <= locked_next;
      saturated <= saturated_next;
    end
  end

endmodule
