// Start-up, restart and self-test sequencer of the loop.
module seq #(
  parameter int BIAS_CYCLES   = 50,
  parameter int PRESET_CYCLES = 25,
  parameter int SETTLE_CYCLES = 250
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
  state_t state;

  logic [15:0] timer;
  logic        cal_pending;

  assign acquire = state == ACQUIRE || state == LOCKED || state == TEST;

  // Outputs to the analog blocks are registered to keep them free of decode glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre  <= 1'b1;
      lock <= 1'b0;
      busy <= 1'b0;
    end else begin
      pre  <= state == BIAS || state == PRESET || state == SEARCH || state == FAIL;
      lock <= state == LOCKED || state == TEST;
      busy <= state == TEST;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= 16'(BIAS_CYCLES - 1);
      en           <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      trim_abort   <= 1'b0;
      cal_pending  <= 1'b0;
      lock_fail    <= 1'b0;
      restarts     <= 2'd0;
    end else begin
      en           <= 1'b1;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      trim_abort   <= 1'b0;
      if (cal_go) cal_pending <= 1'b1;

      if (n_changed && state != BIAS) begin
        // A new n restarts from preset with a clean restart count.
        state      <= PRESET;
        timer      <= 16'(PRESET_CYCLES - 1);
        restarts   <= 2'd0;
        lock_fail  <= 1'b0;
        trim_abort <= state == TEST;
      end else if (lock_lost && acquire) begin
        trim_abort <= state == TEST;
        if (restarts == 2'd3) begin
          state     <= FAIL;
          lock_fail <= 1'b1;
        end else begin
          state    <= PRESET;
          timer    <= 16'(PRESET_CYCLES - 1);
          restarts <= restarts + 2'd1;
        end
      end else begin
        case (state)
          BIAS, PRESET: if (timer != 0) timer <= timer - 16'd1;
          else if (state == BIAS) begin
            state <= PRESET;
            timer <= 16'(PRESET_CYCLES - 1);
          end else if (band_ovr) begin
            state <= SETTLE;
            timer <= 16'(SETTLE_CYCLES - 1);
          end else begin
            state        <= SEARCH;
            search_start <= 1'b1;
          end

          // A done in the cycle of the start belongs to a search cut short by a new n.
          SEARCH: if (search_done && !search_start) begin
            state <= SETTLE;
            timer <= 16'(SETTLE_CYCLES - 1);
          end

          SETTLE: if (timer != 0) timer <= timer - 16'd1;
          else state <= ACQUIRE;

          ACQUIRE: if (locked) begin
            state <= LOCKED;
            if (cal_auto) cal_pending <= 1'b1;
          end

          LOCKED: if (cal_pending || cal_go) begin
            state       <= TEST;
            trim_start  <= 1'b1;
            cal_pending <= 1'b0;
          end

          TEST: if (trim_done) state <= LOCKED;

          default: ;
        endcase
      end
    end
  end

endmodule
