// Lock and loss-of-lock detection from fb and reference edge counts.
module lock_det #(
  parameter int WINDOW_CYCLES  = 32,
  parameter int LOCK_WINDOWS   = 4,
  parameter int MAX_WINDOWS    = 16,
  parameter int FORGIVE_CYCLES = 8192   // 164 us without a further slip clears one count of drift
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [7:0] fb_count,
  output logic       locked,
  output logic       lost            // one-cycle pulse: loss of lock, or no lock after MAX_WINDOWS
);

  localparam int TIMER_WIDTH   = $clog2(WINDOW_CYCLES + 1);
  localparam int WINDOW_WIDTH  = $clog2(MAX_WINDOWS + 1);
  localparam int FORGIVE_WIDTH = $clog2(FORGIVE_CYCLES);

  logic [TIMER_WIDTH-1:0]   timer;
  logic [WINDOW_WIDTH-1:0]  windows, good_windows;
  logic [FORGIVE_WIDTH-1:0] quiet;
  logic [7:0] fb_start, ref_count, running, baseline;
  logic signed [7:0] window_error, drift, drift_last;
  logic window_good, lock_now;

  assign window_error = 8'(fb_count - fb_start - 8'(WINDOW_CYCLES));
  assign running      = fb_count - ref_count;
  assign drift        = running - baseline;
  assign window_good  = window_error >= -8'sd1 && window_error <= 8'sd1;
  assign lock_now     = window_good && good_windows == WINDOW_WIDTH'(LOCK_WINDOWS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer        <= '0;
      windows      <= '0;
      good_windows <= '0;
      quiet        <= '0;
      fb_start     <= 8'd0;
      ref_count    <= 8'd0;
      baseline     <= 8'd0;
      drift_last   <= 8'sd0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      lost      <= 1'b0;
      ref_count <= ref_count + 8'd1;

      if (!run || lost) begin
        timer        <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
        windows      <= '0;
        good_windows <= '0;
        fb_start     <= fb_count;
        locked       <= 1'b0;

      // TRACKING
      // Two cycles of drift against the count at lock mean a lasting frequency error. A single slip
      // (a lost or doubled divider pulse) leaves one, which is forgiven once no other follows it
      // for FORGIVE_CYCLES.
      end else if (locked) begin
        drift_last <= drift;
        if (drift > 8'sd1 || drift < -8'sd1) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end else if (drift != drift_last || drift == 8'sd0) begin
          quiet <= '0;
        end else if (quiet == FORGIVE_WIDTH'(FORGIVE_CYCLES - 1)) begin
          quiet    <= '0;
          baseline <= drift > 8'sd0 ? baseline + 8'd1 : baseline - 8'd1;
          drift_last <= 8'sd0;
        end else begin
          quiet <= quiet + 1'b1;
        end

      // ACQUISITION
      end else if (timer == 0) begin
        timer    <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
        fb_start <= fb_count;
        windows  <= windows + 1'b1;
        good_windows <= window_good ? good_windows + 1'b1 : '0;
        if (lock_now) begin
          locked     <= 1'b1;
          baseline   <= running;
          drift_last <= 8'sd0;
          quiet      <= '0;
        end else if (windows == WINDOW_WIDTH'(MAX_WINDOWS - 1)) begin
          lost <= 1'b1;
        end
      end else begin
        timer <= timer - 1'b1;
      end
    end
  end

endmodule
