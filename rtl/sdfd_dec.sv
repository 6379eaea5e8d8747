// Count excess over n from the discriminator bit.
module sdfd_dec (
  input  logic clk,
  input  logic rst_n,
  input  logic q,
  input  logic n0,
  output logic d
);

  logic q_now, q_last;

  // q is the parity of the oscillator cycle count at each reference edge, and a change of q
  // between two edges marks an odd count in that period.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_now  <= 1'b0;
      q_last <= 1'b0;
      d      <= 1'b0;
    end else begin
      q_now  <= q;
      q_last <= q_now;
      d      <= q_now ^ q_last ^ n0;
    end
  end

endmodule
