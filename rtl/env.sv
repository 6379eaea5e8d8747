// Envelope of the bandpass output as a sum of magnitudes.
module env #(
  parameter int WIDTH     = 18,
  parameter int LOG2_SUMS = 10
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    clear,
  input  logic                    accumulate,
  input  logic signed [WIDTH-1:0] y,
  input  logic                    y_valid,
  output logic [WIDTH+LOG2_SUMS-1:0] sum
);

  logic [WIDTH-1:0] magnitude;

  assign magnitude = y[WIDTH-1] ? WIDTH'(-y) : WIDTH'(y);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                       sum <= '0;
    else if (clear)                   sum <= '0;
    else if (accumulate && y_valid)   sum <= sum + (WIDTH+LOG2_SUMS)'(magnitude);
  end

endmodule
