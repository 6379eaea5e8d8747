// Reference-activity check, clocked by the divider output.
module ref_watch #(
  parameter int LIMIT = 8            // fb rises without a reference edge
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  input  logic clear,                // ref_clk, clears the sticky flag
  output logic gone,                 // ref_clk side, set at once when the reference stops
  output logic lost                  // sticky
);

  localparam int QUIET_WIDTH = $clog2(LIMIT + 1);

  // REFERENCE COUNT
  // A 3-bit Gray count, because a toggle sampled by an fb near the reference's own rate aliases:
  // with fb wandering across the reference edge in test mode it read unchanged for nine samples in
  // a row. The count looks unchanged only where fb runs below fref / 8, which no band reaches.
  logic [2:0] count, count_gray;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= 3'd0;
      count_gray <= 3'd0;
    end else begin
      count      <= count + 3'd1;
      count_gray <= (count + 3'd1) ^ ((count + 3'd1) >> 1);
    end
  end

  // FB SIDE
  // The count crosses through two flops. At most about four fb rises fall in a reference period,
  // with the open loop's fastest band at N = 10.
  logic [2:0]             meta, seen, seen_last;
  logic [QUIET_WIDTH-1:0] quiet;
  logic                   absent;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      meta      <= 3'd0;
      seen      <= 3'd0;
      seen_last <= 3'd0;
      quiet     <= '0;
      absent    <= 1'b0;
    end else begin
      meta      <= count_gray;
      seen      <= meta;
      seen_last <= seen;
      if (seen != seen_last) begin
        quiet  <= '0;
        absent <= 1'b0;
      end else if (quiet == QUIET_WIDTH'(LIMIT)) begin
        absent <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end
  end

  // REFERENCE SIDE
  // absent sets both flops at once, because the clock that would sample it has stopped, and they
  // clear through the returning reference two edges after the fb side sees it. Reset clears them
  // in the two cycles of the reset synchroniser, with absent held low. The sequencer takes gone as a
  // ref_clk signal: absent rises only after 8 fb rises without a reference edge, so no edge samples
  // its rise.
  logic [1:0] hold;

  always_ff @(posedge ref_clk or posedge absent) begin
    if (absent) hold <= 2'b11;
    else        hold <= {hold[0], 1'b0};
  end

  assign gone = hold[1];

  logic sticky;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)     sticky <= 1'b0;
    else if (gone)  sticky <= 1'b1;
    else if (clear) sticky <= 1'b0;
  end

  assign lost = sticky | gone;

endmodule
