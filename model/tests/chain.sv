// Self-test read chain from discriminator bit to bandpass output, for the model's tests.
module chain (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               from_q,
  input  logic               bit_in,
  input  logic               n0,
  input  logic               direct,
  input  logic signed [5:0]  x_in,
  input  logic               x_in_valid,
  input  logic [8:0]         coef,
  output logic               excess,
  output logic signed [5:0]  decimated,
  output logic               decimated_valid,
  output logic signed [17:0] y,
  output logic               y_valid
);

  sdfd_dec u_dec (.clk, .rst_n, .q(bit_in), .n0, .d(excess));

  cic2 u_cic (.clk, .rst_n, .clear, .in(from_q ? excess : bit_in), .out(decimated), .valid(decimated_valid));

  bpf u_bpf (.clk, .rst_n, .clear, .x(direct ? x_in : decimated), .x_valid(direct ? x_in_valid : decimated_valid),
             .coef, .y, .y_valid);

endmodule
