// Restoring unsigned divider, one quotient bit a cycle.
module divider #(
  parameter int NUM_WIDTH = 32,
  parameter int DEN_WIDTH = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [NUM_WIDTH-1:0] numerator,
  input  logic [DEN_WIDTH-1:0] denominator,
  output logic [NUM_WIDTH-1:0] quotient,    // all ones for a zero denominator
  output logic                 done         // one-cycle pulse
);

  localparam int COUNT_WIDTH = $clog2(NUM_WIDTH + 1);

  logic [DEN_WIDTH-1:0]   remainder;
  logic [DEN_WIDTH:0]     trial;
  logic [DEN_WIDTH-1:0]   divisor;
  logic [COUNT_WIDTH-1:0] count;
  logic                   active;

  assign trial = {remainder, quotient[NUM_WIDTH-1]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      count     <= '0;
      active    <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        divisor   <= denominator;
        quotient  <= denominator == '0 ? '1 : numerator;
        count     <= COUNT_WIDTH'(NUM_WIDTH);
        active    <= denominator != '0;
        done      <= denominator == '0;
      end else if (active) begin
        if (!trial[DEN_WIDTH]) begin
          remainder <= trial[DEN_WIDTH-1:0];
          quotient  <= {quotient[NUM_WIDTH-2:0], 1'b1};
        end else begin
          remainder <= {remainder[DEN_WIDTH-2:0], quotient[NUM_WIDTH-1]};
          quotient  <= {quotient[NUM_WIDTH-2:0], 1'b0};
        end
        count <= count - 1'b1;
        if (count == 1) begin
          active <= 1'b0;
          done   <= 1'b1;
        end
      end
    end
  end

endmodule
