// Second-order CIC decimator by four for a one-bit stream.
module cic2 (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              in,
  output logic signed [5:0] out,     // sum minus its mid value, -8..8
  output logic              valid    // one cycle in four
);

  logic [4:0] integrator1, integrator2, comb1_last, comb2_last, comb1;
  logic [1:0] phase;

  assign comb1 = integrator2 - comb1_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= 5'd0;
      integrator2 <= 5'd0;
      comb1_last  <= 5'd0;
      comb2_last  <= 5'd0;
      phase       <= 2'd0;
      out         <= 6'sd0;
      valid       <= 1'b0;
    end else if (clear) begin
      integrator1 <= 5'd0;
      integrator2 <= 5'd0;
      comb1_last  <= 5'd0;
      comb2_last  <= 5'd0;
      phase       <= 2'd0;
      out         <= 6'sd0;
      valid       <= 1'b0;
    end else begin
      // INTEGRATORS
      integrator1 <= integrator1 + {4'd0, in};
      integrator2 <= integrator2 + integrator1;

      // COMBS
      phase <= phase + 2'd1;
      valid <= phase == 2'd3;
      if (phase == 2'd3) begin
        comb1_last <= integrator2;
        comb2_last <= comb1;
        out        <= $signed({1'b0, comb1 - comb2_last}) - 6'sd8;
      end
    end
  end

endmodule
