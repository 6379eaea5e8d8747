`timescale 1ns/1ps

module logic_reset_tb;

  localparam int SEED          = 20261;
  localparam int RESET_CYCLES  = 20;
  localparam int RELEASE_CYCLES = 400;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b0;
  logic        q = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [4:0]  p;
  logic [2:0]  band;
  logic [3:0]  code;
  logic        en, pre, ten, lock, ready, ref_lost, lock_fail, trim_sat, meas_bad;

  int unsigned seed = SEED;
  int          unknown = 0;
  logic        drive_random = 1'b1;

  pll_logic dut (.*);

  always #10 ref_clk = ~ref_clk;

  // RANDOM INPUTS
  always @(negedge ref_clk) if (drive_random) begin
    q     = 1'($urandom(seed));
    addr  = 4'($urandom(seed));
    wdata = 16'($urandom(seed));
    we    = 1'($urandom(seed));
  end

  always begin
    #(3 + $urandom(seed) % 17);
    fb = ~fb;
  end

  // UNKNOWN COUNT
  function automatic int count_unknown(input logic [63:0] bits, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_outputs();
    unknown += count_unknown({59'd0, p}, 5) + count_unknown({61'd0, band}, 3)
             + count_unknown({60'd0, code}, 4)
             + count_unknown({55'd0, en, pre, ten, lock, ready, ref_lost, lock_fail, trim_sat, meas_bad}, 9);
    drive_random = 1'b0;
    we = 1'b0;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1 unknown += count_unknown({48'd0, rdata}, 16);
    end
    drive_random = 1'b1;
  endtask

  initial begin
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    check_outputs();

    #3 rst_n = 1'b1;
    repeat (RELEASE_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    check_outputs();

    $display("reset_unknown = %0d", unknown);
    $finish(0);
  end

endmodule
