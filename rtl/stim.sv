// Two-tone sigma-delta stimulus for the divider in test mode.
module stim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       restart,
  input  logic [8:0] f2_coef,
  output logic       s
);

  logic unused;
  assign unused = restart ^ (^f2_coef);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    s <= 1'b0;
    else if (run)  s <= ~s;
    else           s <= 1'b0;
  end

endmodule
