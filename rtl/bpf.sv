// Fourth-order bandpass of two cascaded resonators sharing one multiplier.
module bpf #(
  parameter int DAMPING_SHIFT = 6    // 31 kHz a resonator, about 20 kHz for the pair at 12.5 MHz
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic signed [5:0]  x,
  input  logic               x_valid,
  input  logic [8:0]         coef,   // 2 sin(pi f / 12.5 MHz), 2^-8 scale
  output logic signed [17:0] y,
  output logic               y_valid
);

  logic signed [17:0] band1, low1, band2, low2;
  logic signed [17:0] operand, scaled, input1, feed;
  logic signed [27:0] product;
  logic [1:0] step;
  logic       active;

  // SHARED MULTIPLIER
  always_comb begin
    case (step)
      2'd0:    operand = low1;
      2'd1:    operand = band1;
      2'd2:    operand = low2;
      default: operand = band2;
    endcase
  end

  assign product = $signed({19'd0, coef}) * 28'(operand);
  assign scaled  = 18'(product >>> 8);
  assign input1  = 18'(x) <<< 9;
  assign feed    = step == 2'd0 ? input1 - band1 : band1 - band2;

  // Each sample takes four steps: band and low state of the first resonator, then of the second.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band1   <= 18'sd0;
      low1    <= 18'sd0;
      band2   <= 18'sd0;
      low2    <= 18'sd0;
      step    <= 2'd0;
      active  <= 1'b0;
      y       <= 18'sd0;
      y_valid <= 1'b0;
    end else if (clear) begin
      band1   <= 18'sd0;
      low1    <= 18'sd0;
      band2   <= 18'sd0;
      low2    <= 18'sd0;
      step    <= 2'd0;
      active  <= 1'b0;
      y_valid <= 1'b0;
    end else begin
      y_valid <= 1'b0;
      if (x_valid || active) begin
        step   <= step + 2'd1;
        active <= step != 2'd3;
        case (step)
          2'd0:    band1 <= band1 + (feed >>> DAMPING_SHIFT) - scaled;
          2'd1:    low1  <= low1 + scaled;
          2'd2:    band2 <= band2 + (feed >>> DAMPING_SHIFT) - scaled;
          default: begin
            low2    <= low2 + scaled;
            y       <= band2;
            y_valid <= 1'b1;
          end
        endcase
      end
    end
  end

endmodule
