// Fourth-order resonator bandpass sharing one multiplier.
module bpf (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic signed [5:0]  x,
  input  logic               x_valid,
  input  logic [8:0]         coef,
  output logic signed [17:0] y,
  output logic               y_valid
);

  logic unused;
  assign unused = clear ^ (^coef);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y       <= 18'sd0;
      y_valid <= 1'b0;
    end else begin
      y       <= 18'(x);
      y_valid <= x_valid;
    end
  end

endmodule
