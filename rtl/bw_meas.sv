// Self-test bandwidth reading over the stimulus grid.
module bw_meas (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [4:0]  n,
  input  logic        q,
  output logic        ten,
  output logic        s,
  output logic        done,
  output logic        bad,
  output logic [15:0] f3_khz,
  output logic [15:0] f3_test_khz,
  output logic [15:0] h1
);

  logic unused;
  assign unused = abort ^ q ^ (^n);

  assign ten         = 1'b0;
  assign s           = 1'b0;
  assign f3_khz      = 16'd0;
  assign f3_test_khz = 16'd0;
  assign h1          = 16'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done <= 1'b0;
      bad  <= 1'b0;
    end else begin
      done <= start;
      bad  <= start | bad;
    end
  end

endmodule
