// Envelope of the bandpass output as a sum of magnitudes.
module env #(
  parameter int WIDTH     = 18,
  parameter int SUM_WIDTH = 28,
  parameter int DROP      = 6        // low bits left out of the 16-bit level
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    clear,
  input  logic                    accumulate,
  input  logic signed [WIDTH-1:0] y,
  input  logic                    y_valid,
  output logic [15:0]             level
);

  logic [WIDTH-1:0]     magnitude;
  logic [SUM_WIDTH-1:0] sum;
  logic [SUM_WIDTH-1:0] shifted;

  assign magnitude = y[WIDTH-1] ? WIDTH'(-y) : WIDTH'(y);
  assign shifted   = sum >> DROP;
  assign level     = |shifted[SUM_WIDTH-1:16] ? 16'hffff : shifted[15:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                     sum <= '0;
    else if (clear)                 sum <= '0;
    else if (accumulate && y_valid) sum <= sum + SUM_WIDTH'(magnitude);
  end

endmodule
