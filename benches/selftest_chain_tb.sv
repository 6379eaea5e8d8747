`timescale 1ns/1ps

module selftest_chain_tb;

  localparam real FS          = 50.0e6;
  localparam real PI          = 3.14159265358979;
  localparam int  SETTLE      = 1024;
  localparam int  AVERAGE     = 1024;
  localparam real LEVEL_TOL   = 0.10;      // on-centre level against the tone's own amplitude
  localparam real REJECT_DB   = 20.0;      // centre over a bandpass two grid points away

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic              restart = 1'b0;
  logic              clear = 1'b0;
  logic              accumulate = 1'b0;
  logic [8:0]        f2_coef = 9'd0;
  logic [8:0]        bpf_coef = 9'd0;
  logic              s, decimated_valid, filtered_valid;
  logic signed [5:0] decimated;
  logic signed [17:0] filtered;
  logic [15:0]       level;

  int failures = 0;

  stim u_stim (.clk, .rst_n, .run, .restart, .leave(1'b0), .f2_coef, .s, .left());
  cic2 u_cic2 (.clk, .rst_n, .clear, .in(s), .out(decimated), .valid(decimated_valid));
  bpf  u_bpf  (.clk, .rst_n, .clear, .x(decimated), .x_valid(decimated_valid), .coef(bpf_coef),
               .y(filtered), .y_valid(filtered_valid));
  env  u_env  (.clk, .rst_n, .clear, .accumulate, .y(filtered), .y_valid(filtered_valid), .level);

  always #10 clk = ~clk;

  // EXPECTED LEVEL
  // Resonator peak amplitude, CIC droop and gain, bandpass input scale and the mean of |sin|.
  function automatic real expected_level(input real amplitude, input int coef, input int shift);
    real c, theta, tone, frequency, droop;
    c         = coef / (2.0 ** shift);
    theta     = 2.0 * $asin(c / 2.0);
    tone      = amplitude / $cos(theta / 2.0) / 32768.0;
    frequency = theta / (2.0 * PI) * FS;
    droop     = $sin(4.0 * PI * frequency / FS) / (4.0 * $sin(PI * frequency / FS));
    return tone * 16.0 * droop * droop * 512.0 * (2.0 / PI) * AVERAGE / 64.0;
  endfunction

  task automatic read_level(input logic [8:0] coef, output int result);
    @(negedge clk) bpf_coef = coef; clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    repeat (SETTLE) @(posedge filtered_valid);
    @(negedge clk) accumulate = 1'b1;
    repeat (AVERAGE) @(posedge filtered_valid);
    @(negedge clk) accumulate = 1'b0;
    result = level;
  endtask

  task automatic check_point(input string name, input logic [8:0] tone_coef, input logic [8:0] centre,
                             input logic [8:0] away, input real expected);
    int on, off;
    real rejection, error;
    @(negedge clk) f2_coef = tone_coef; restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    read_level(centre, on);
    read_level(away, off);
    rejection = 20.0 * $log10(on / (off > 0 ? off : 1.0));
    error     = on / expected - 1.0;
    if (error > LEVEL_TOL || error < -LEVEL_TOL || rejection < REJECT_DB) failures++;
    $display("%s_level = %0d", name, on);
    $display("%s_level_error_pct = %.2f", name, 100.0 * error);
    $display("%s_rejection_db = %.1f", name, rejection);
  endtask

  initial begin
    #55 rst_n = 1'b1;
    @(negedge clk) run = 1'b1;

    check_point("f1",       9'd106, 9'd13,  9'd26,  expected_level(3277.0, 416, 15));
    check_point("f2_822",   9'd106, 9'd105, 9'd139, expected_level(7864.0, 106, 10));
    check_point("f2_1932",  9'd248, 9'd239, 9'd184, expected_level(7864.0, 248, 10));
    check_point("f2_3981",  9'd507, 9'd431, 9'd347, expected_level(7864.0, 507, 10));

    $display("chain_failures = %0d", failures);
    $finish(0);
  end

endmodule
