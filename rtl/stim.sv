// Two-tone sigma-delta stimulus for the divider word in test mode.
module stim #(
  parameter logic signed [14:0] F1_AMPLITUDE = 15'sd3277,  // 0.10 of full scale
  parameter logic signed [14:0] F2_AMPLITUDE = 15'sd7864,  // 0.24 of full scale
  parameter logic [8:0]         F1_COEF      = 9'd416,     // 101.0 kHz with a 2^-15 scale
  parameter int                 ENTRY_BITS   = 10          // 1024-cycle entry ramp
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       restart,        // f2 resonator back to its start state
  input  logic       leave,          // start the exit ramp
  input  logic [8:0] f2_coef,        // 2^-10 scale
  output logic       s,
  output logic       left            // exit ramp done, stream at 0
);

  logic signed [14:0] sine1, cosine1, sine2, cosine2;
  logic signed [14:0] sine1_next, cosine1_next, sine2_next, cosine2_next;
  logic [14:0] accumulator;
  logic [15:0] accumulator_next;
  logic [14:0] level;
  logic [ENTRY_BITS:0] entry;
  logic [ENTRY_BITS-1:0] ramp;
  logic        entering, leaving;

  function automatic logic signed [14:0] scale(input logic [8:0] coef, input logic signed [14:0] state,
                                               input int shift);
    logic signed [24:0] product;
    product = $signed({16'd0, coef}) * 25'(state);
    return 15'(product >>> shift);
  endfunction

  // RESONATORS
  always_comb begin
    sine1_next   = sine1 + scale(F1_COEF, cosine1, 15);
    cosine1_next = cosine1 - scale(F1_COEF, sine1_next, 15);
    sine2_next   = sine2 + scale(f2_coef, cosine2, 10);
    cosine2_next = cosine2 - scale(f2_coef, sine2_next, 10);
  end

  // SIGMA-DELTA
  // The stream's mean ramps from 0 to 1/2 before the tones start, and back to 0 after them. A step of
  // 1/2 would leave fb up to 9 ns late at entry, close to ref's fall where the word changes, and the
  // ring 5 % fast at exit.
  assign entering         = !entry[ENTRY_BITS];
  assign level            = entering ? 15'({entry[ENTRY_BITS-1:0], (14 - ENTRY_BITS)'(0)})
                          : leaving  ? 15'({ramp, (14 - ENTRY_BITS)'(0)})
                          : left     ? 15'd0
                                     : 15'(16'sd16384 + 16'(sine1) + 16'(sine2));
  assign accumulator_next = {1'b0, accumulator} + {1'b0, level};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sine1       <= 15'sd0;
      cosine1     <= F1_AMPLITUDE;
      sine2       <= 15'sd0;
      cosine2     <= F2_AMPLITUDE;
      accumulator <= 15'd0;
      entry       <= '0;
      ramp        <= '0;
      leaving     <= 1'b0;
      left        <= 1'b0;
      s           <= 1'b0;
    end else if (!run) begin
      sine1       <= 15'sd0;
      cosine1     <= F1_AMPLITUDE;
      sine2       <= 15'sd0;
      cosine2     <= F2_AMPLITUDE;
      accumulator <= 15'd0;
      entry       <= '0;
      ramp        <= '0;
      leaving     <= 1'b0;
      left        <= 1'b0;
      s           <= 1'b0;
    end else if (leave && !leaving && !left) begin
      // The tones stop where they are and the mean falls from 1/2.
      ramp        <= '1;
      leaving     <= 1'b1;
      entry[ENTRY_BITS] <= 1'b1;
      accumulator <= accumulator_next[14:0];
      s           <= accumulator_next[15];
    end else if (leaving) begin
      ramp        <= ramp - 1'b1;
      leaving     <= ramp != '0;
      left        <= ramp == '0;
      accumulator <= accumulator_next[14:0];
      s           <= accumulator_next[15];
    end else if (left) begin
      s           <= 1'b0;
    end else if (entering) begin
      entry       <= entry + 1'b1;
      accumulator <= accumulator_next[14:0];
      s           <= accumulator_next[15];
    end else begin
      sine1       <= sine1_next;
      cosine1     <= cosine1_next;
      sine2       <= restart ? 15'sd0 : sine2_next;
      cosine2     <= restart ? F2_AMPLITUDE : cosine2_next;
      accumulator <= accumulator_next[14:0];
      s           <= accumulator_next[15];
    end
  end

endmodule
