`timescale 1ns/1ps

// Start-up and supervision of the DLL core. After reset we preset vctrl to the window top, then step the band
// up from band 0 with vctrl held at vcal until the line reads long, preset again and turn the pump on, so every
// start is from the shortest delay. The search never tries a band more than one step past the one it keeps,
// because a line much longer than a period loses its pulses, and its dead taps stay high and read short. A line
// already near a period at the window top in band 0 skips the search. In lock we watch the sampler for loss of lock
// and for a line spanning two periods, and restart from the shortest delay on either. If no lock comes
// within the time-out the pump stays off.
module maadll_ctrl_sequencer (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       run,
  input  logic       restart,
  input  logic       band_override,
  input  logic [2:0] override_band,
  input  logic [7:0] pattern,
  input  logic       early,
  input  logic       late,
  input  logic       vctrl_low,
  input  logic       vctrl_high,
  output logic [2:0] band,
  output logic       pump_enable,
  output logic       init,
  output logic       cal_hold,
  output logic       locked,
  output logic       calibrated,
  output logic       cal_failed,
  output logic       lock_lost_event,
  output logic       false_lock_event
);

  typedef enum logic [2:0] {
    STOP,
    INIT,
    SEARCH,
    PRESET,
    ACQUIRE,
    LOCKED,
    FAILED
  } state_t;

  // Cycle and sample counts
  localparam logic [4:0] INIT_LAST     = 5'd19;
  localparam logic [4:0] SETTLE_LAST   = 5'd7;
  localparam logic [4:0] SAMPLE_LAST   = 5'd23;
  localparam logic [4:0] PRESET_LAST   = 5'd15;
  localparam logic [4:0] LOCK_LAST     = 5'd31;
  localparam logic [7:0] TIMEOUT       = 8'd160;
  localparam logic [4:0] VOTE_MAJORITY = 5'd9;
  localparam logic [3:0] WINDOW_LIMIT  = 4'd4;
  localparam logic [4:0] INIT_VOTE     = 5'd3;

  state_t     state, state_next;
  logic [4:0] step, step_next;
  logic [4:0] votes, votes_next, votes_total;
  logic [2:0] band_next;
  logic [4:0] lock_count, lock_count_next;
  logic [7:0] timer, timer_next;
  logic [6:0] outside_history, outside_next, outside_shifted;
  logic [6:0] false_history, false_next, false_shifted;
  logic [3:0] outside_count, false_count;
  logic       locked_next, calibrated_next, failed_next;
  logic       pump_next, hold_next;

  logic line_long, two_periods, in_window, vote, long_majority;
  logic lock_lost_now, false_lock_now, timed_out;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, bits[i]};
  endfunction

  // Sampler decisions
  // Taps 4 and 8 sit on the sampling edge in lock and read at random, so the false-lock test skips them.
  assign line_long   = |(pattern[6:0] & ~pattern[7:1]);
  assign two_periods = (pattern[0] & ~pattern[1]) | (pattern[1] & ~pattern[2]) | (pattern[2] & ~pattern[4]) |
                       (pattern[4] & ~pattern[5]) | (pattern[5] & ~pattern[6]);
  assign in_window   = !early && !late && !vctrl_low && !vctrl_high;

  // The history keeps the seven samples before this one
  assign outside_shifted = {outside_history[5:0], !in_window};
  assign false_shifted   = {false_history[5:0], two_periods};
  assign outside_count   = ones({outside_history, !in_window});
  assign false_count     = ones({false_history, two_periods});

  // Band votes
  // A tie of 8 long votes out of 16 counts as short. At the window top a line already past about 0.6 of a
  // period (tap 6 high) counts as long too, because at vcal it may be past the pulse loss.
  assign vote          = line_long || (state == INIT && pattern[5]);
  assign votes_total   = votes + {4'd0, vote};
  assign long_majority = votes_total >= VOTE_MAJORITY;

  always_comb begin
    state_next      = state;
    step_next       = step;
    votes_next      = votes;
    band_next       = band;
    lock_count_next = 5'd0;
    timer_next      = timer;
    outside_next    = 7'd0;
    false_next      = 7'd0;
    locked_next     = 1'b0;
    calibrated_next = calibrated;
    failed_next     = cal_failed;
    lock_lost_now   = 1'b0;
    false_lock_now  = 1'b0;
    timed_out       = 1'b0;

    case (state)
      // The last 16 cycles of the preset vote on the pattern at the window top in band 0. A line that is
      // long there, or nearly so, is far longer at vcal, where its pulses would die, and can only end in
      // band 0, so it goes there unsearched.
      INIT: begin
        step_next = step + 5'd1;
        if (step > INIT_VOTE) votes_next = votes_total;
        if (step == INIT_LAST) begin
          step_next  = 5'd0;
          votes_next = 5'd0;
          band_next  = 3'd0;
          if (band_override || long_majority) begin
            if (band_override) band_next = override_band;
            calibrated_next = 1'b1;
            timer_next      = 8'd0;
            state_next      = PRESET;
          end else begin
            state_next = SEARCH;
          end
        end
      end

      // 8 cycles to settle on the trial band, then 16 votes on the pattern. The first long band ends the
      // search one band lighter, and band 7 ends it short.
      SEARCH: begin
        step_next = step + 5'd1;
        if (step > SETTLE_LAST) votes_next = votes_total;
        if (step == SAMPLE_LAST) begin
          step_next  = 5'd0;
          votes_next = 5'd0;
          if (long_majority || band == 3'd7) begin
            if (long_majority && band != 3'd0) band_next = band - 3'd1;
            calibrated_next = 1'b1;
            timer_next      = 8'd0;
            state_next      = PRESET;
          end else begin
            band_next = band + 3'd1;
          end
        end
      end

      PRESET: begin
        step_next  = step + 5'd1;
        timer_next = timer + 8'd1;
        timed_out  = timer_next == TIMEOUT;
        if (timed_out) begin
          failed_next = 1'b1;
          state_next  = FAILED;
        end else if (step == PRESET_LAST) begin
          step_next  = 5'd0;
          state_next = ACQUIRE;
        end
      end

      // A false lock wins over lock and time-out, and lock wins a tie with the time-out.
      ACQUIRE: begin
        timer_next     = timer + 8'd1;
        timed_out      = timer_next == TIMEOUT;
        false_next     = false_shifted;
        false_lock_now = false_count >= WINDOW_LIMIT;
        if (in_window) lock_count_next = lock_count + 5'd1;
        if (false_lock_now) begin
          false_next = 7'd0;
          if (timed_out) begin
            failed_next = 1'b1;
            state_next  = FAILED;
          end else begin
            state_next = PRESET;
          end
        end else if (in_window && lock_count == LOCK_LAST) begin
          locked_next = 1'b1;
          state_next  = LOCKED;
        end else if (timed_out) begin
          failed_next = 1'b1;
          state_next  = FAILED;
        end
      end

      // Either fault restarts from the shortest delay with a fresh time-out. A false lock out of LOCKED
      // also counts as lost lock, because after a gap in clk_in the long line reads as two periods
      // before the vctrl flag has passed its synchroniser.
      LOCKED: begin
        locked_next    = 1'b1;
        outside_next   = outside_shifted;
        false_next     = false_shifted;
        false_lock_now = false_count >= WINDOW_LIMIT;
        lock_lost_now  = outside_count >= WINDOW_LIMIT || false_lock_now;
        if (lock_lost_now || false_lock_now) begin
          locked_next  = 1'b0;
          outside_next = 7'd0;
          false_next   = 7'd0;
          timer_next   = 8'd0;
          step_next    = 5'd0;
          state_next   = PRESET;
        end
      end

      default: ;
    endcase

    // Host control
    if (!run) begin
      state_next  = STOP;
      locked_next = 1'b0;
    end else if (restart || state == STOP) begin
      step_next       = 5'd0;
      locked_next     = 1'b0;
      calibrated_next = 1'b0;
      failed_next     = 1'b0;
      state_next      = INIT;
    end

    // Pump and presets follow the next state, and init covers every state where vctrl would float.
    pump_next = state_next == ACQUIRE || state_next == LOCKED;
    hold_next = state_next == SEARCH;
  end

  assign lock_lost_event  = lock_lost_now;
  assign false_lock_event = false_lock_now;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= INIT;
      step            <= 5'd0;
      votes           <= 5'd0;
      band            <= 3'd0;
      lock_count      <= 5'd0;
      timer           <= 8'd0;
      outside_history <= 7'd0;
      false_history   <= 7'd0;
      locked          <= 1'b0;
      calibrated      <= 1'b0;
      cal_failed      <= 1'b0;
      pump_enable     <= 1'b0;
      cal_hold        <= 1'b0;
      init            <= 1'b1;
    end else begin
      state           <= state_next;
      step            <= step_next;
      votes           <= votes_next;
      band            <= band_next;
      lock_count      <= lock_count_next;
      timer           <= timer_next;
      outside_history <= outside_next;
      false_history   <= false_next;
      locked          <= locked_next;
      calibrated      <= calibrated_next;
      cal_failed      <= failed_next;
      pump_enable     <= pump_next;
      cal_hold        <= hold_next;
      init            <= !(pump_next || hold_next);
    end
  end

endmodule
