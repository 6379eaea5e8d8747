// Start-up, restart and self-test sequencer of the loop.
module seq #(
  parameter int BIAS_CYCLES   = 50,
  parameter int PRESET_CYCLES = 25,
  parameter int SETTLE_CYCLES = 250,
  parameter int HOLD_CYCLES   = 4096     // 82 us of held lock clears the restart count
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       n_changed,
  input  logic       band_ovr,
  input  logic       search_done,
  input  logic       locked,
  input  logic       lock_lost,
  input  logic       cal_auto,
  input  logic       cal_go,
  input  logic       trim_done,
  output logic       en,
  output logic       pre,
  output logic       search_start,
  output logic       acquire,        // lock_det running
  output logic       trim_start,
  output logic       trim_abort,
  output logic       busy,
  output logic       lock,
  output logic       lock_fail,
  output logic [1:0] restarts
);

  typedef enum logic [2:0] {BIAS, PRESET, SEARCH, SETTLE, ACQUIRE, LOCKED, TEST, FAIL} state_t;
  state_t state, state_next;

  logic [15:0] timer, timer_next;
  logic [1:0]  restarts_next;
  logic        cal_pending, cal_pending_next;
  logic        lock_fail_next, search_start_next, trim_start_next, trim_abort_next;

  assign acquire = state == ACQUIRE || state == LOCKED || state == TEST;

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

    if (n_changed && state != BIAS) begin
      // A new n restarts from preset with a clean restart count.
      state_next      = PRESET;
      timer_next      = 16'(PRESET_CYCLES - 1);
      restarts_next   = 2'd0;
      lock_fail_next  = 1'b0;
      trim_abort_next = state == TEST;
    end else if (lock_lost && acquire) begin
      trim_abort_next = state == TEST;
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

        TEST: begin
          if (timer == 0) restarts_next = 2'd0;
          if (trim_done) state_next = LOCKED;
        end

        default: ;
      endcase
    end
  end

  // REGISTERS
  // The outputs to the analog blocks are decoded from the next state and registered, so they
  // change with the state and carry no decode glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= 16'(BIAS_CYCLES - 1);
      restarts     <= 2'd0;
      lock_fail    <= 1'b0;
      cal_pending  <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      trim_abort   <= 1'b0;
      en           <= 1'b0;
      pre          <= 1'b1;
      lock         <= 1'b0;
      busy         <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      restarts     <= restarts_next;
      lock_fail    <= lock_fail_next;
      cal_pending  <= cal_pending_next;
      search_start <= search_start_next;
      trim_start   <= trim_start_next;
      trim_abort   <= trim_abort_next;
      en           <= 1'b1;
      pre          <= state_next == BIAS || state_next == PRESET || state_next == SEARCH
                      || state_next == FAIL;
      lock         <= state_next == LOCKED || state_next == TEST;
      busy         <= state_next == TEST;
    end
  end

endmodule
