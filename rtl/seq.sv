// Start-up, restart and self-test sequencer of the loop.
module seq #(
  parameter int BIAS_CYCLES   = 50,
  parameter int PRESET_CYCLES = 25,
  parameter int SETTLE_CYCLES = 250,
  parameter int HOLD_CYCLES   = 4096,    // 82 us of held lock clears the restart count
  parameter int READY_CYCLES  = 128      // lock or exit ramp to ready, from the model's settling
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       n_changed,
  input  logic       ctrl_written,
  input  logic       ref_gone,       // the reference stopped, or has just come back
  input  logic       band_ovr,
  input  logic       search_done,
  input  logic       locked,
  input  logic       lock_lost,
  input  logic       cal_auto,
  input  logic       cal_go,
  input  logic       trim_done,
  input  logic       left,           // the stimulus' exit ramp is over
  output logic       en,
  output logic       pre,
  output logic       search_start,
  output logic       acquire,        // lock_det running
  output logic       trim_start,
  output logic       trim_abort,
  output logic       leave,          // exit ramp running
  output logic       busy,
  output logic       lock,
  output logic       ready,
  output logic       lock_fail,
  output logic [1:0] restarts
);

  typedef enum logic [2:0] {BIAS, PRESET, SEARCH, SETTLE, ACQUIRE, LOCKED, TEST, FAIL} state_t;
  state_t state, state_next;

  localparam int CALM_WIDTH = $clog2(READY_CYCLES + 1);

  logic [15:0] timer, timer_next;
  logic [CALM_WIDTH-1:0] calm, calm_next;
  logic [1:0]  restarts_next;
  logic        cal_pending, cal_pending_next;
  logic        lock_fail_next, search_start_next, trim_start_next, trim_abort_next, leave_next;
  logic        clean_restart;

  assign acquire = state == ACQUIRE || state == LOCKED || state == TEST;

  // A new N, a returning reference and any write in FAIL start again with a clean restart count.
  assign clean_restart = state != BIAS && (ref_gone || n_changed || (state == FAIL && ctrl_written));

  // NEXT STATE
  always_comb begin
    state_next        = state;
    timer_next        = timer == 0 ? timer : timer - 16'd1;
    restarts_next     = restarts;
    lock_fail_next    = lock_fail;
    cal_pending_next  = cal_pending | cal_go;
    search_start_next = 1'b0;
    trim_start_next   = 1'b0;
    trim_abort_next   = 1'b0;
    leave_next        = leave;

    if (clean_restart) begin
      state_next      = PRESET;
      timer_next      = 16'(PRESET_CYCLES - 1);
      restarts_next   = 2'd0;
      lock_fail_next  = 1'b0;
      trim_abort_next = state == TEST;
      leave_next      = 1'b0;
    end else if (lock_lost && acquire) begin
      trim_abort_next = state == TEST;
      leave_next      = 1'b0;
      if (restarts == 2'd3) begin
        state_next     = FAIL;
        lock_fail_next = 1'b1;
      end else begin
        state_next    = PRESET;
        timer_next    = 16'(PRESET_CYCLES - 1);
        restarts_next = restarts + 2'd1;
      end
    end else begin
      case (state)
        BIAS: if (timer == 0) begin
          state_next = PRESET;
          timer_next = 16'(PRESET_CYCLES - 1);
        end

        PRESET: if (timer == 0) begin
          if (band_ovr) begin
            state_next = SETTLE;
            timer_next = 16'(SETTLE_CYCLES - 1);
          end else begin
            state_next        = SEARCH;
            search_start_next = 1'b1;
          end
        end

        // A done in the cycle of the start belongs to a search cut short by a new n.
        SEARCH: if (search_done && !search_start) begin
          state_next = SETTLE;
          timer_next = 16'(SETTLE_CYCLES - 1);
        end

        SETTLE: if (timer == 0) state_next = ACQUIRE;

        ACQUIRE: if (locked) begin
          state_next       = LOCKED;
          timer_next       = 16'(HOLD_CYCLES - 1);
          cal_pending_next = cal_pending | cal_go | cal_auto;
        end

        // Only a run of losses close together stops the loop. A lock that has held clears the count.
        LOCKED: begin
          if (timer == 0) restarts_next = 2'd0;
          if (cal_pending || cal_go) begin
            state_next       = TEST;
            trim_start_next  = 1'b1;
            cal_pending_next = 1'b0;
          end
        end

        // The trim's last reading ends the tones, and the test ends once the mean word is back at N.
        TEST: begin
          if (timer == 0) restarts_next = 2'd0;
          if (trim_done) leave_next = 1'b1;
          if (leave && left) begin
            state_next = LOCKED;
            leave_next = 1'b0;
          end
        end

        default: ;
      endcase
    end

    calm_next = state_next == LOCKED && state == LOCKED && calm != CALM_WIDTH'(READY_CYCLES) ? calm + 1'b1
              : state_next == LOCKED && state == LOCKED ? calm
              : '0;
  end

  // REGISTERS
  // The outputs to the analog blocks are decoded from the next state and registered, so they
  // change with the state and carry no decode glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= 16'(BIAS_CYCLES - 1);
      calm         <= '0;
      restarts     <= 2'd0;
      lock_fail    <= 1'b0;
      cal_pending  <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      trim_abort   <= 1'b0;
      leave        <= 1'b0;
      en           <= 1'b0;
      pre          <= 1'b1;
      lock         <= 1'b0;
      ready        <= 1'b0;
      busy         <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      calm         <= calm_next;
      restarts     <= restarts_next;
      lock_fail    <= lock_fail_next;
      cal_pending  <= cal_pending_next;
      search_start <= search_start_next;
      trim_start   <= trim_start_next;
      trim_abort   <= trim_abort_next;
      leave        <= leave_next;
      en           <= 1'b1;
      pre          <= state_next == BIAS || state_next == PRESET || state_next == SEARCH
                      || state_next == FAIL;
      lock         <= state_next == LOCKED || state_next == TEST;
      ready        <= state_next == LOCKED && calm_next == CALM_WIDTH'(READY_CYCLES);
      busy         <= state_next == TEST;
    end
  end

endmodule
