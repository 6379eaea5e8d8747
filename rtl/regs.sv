// Register port of the PLL logic.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic [4:0]  n,
  output logic        cal_auto,
  output logic        cal_go,        // one-cycle pulse
  output logic        n_changed,     // one-cycle pulse
  output logic        ctrl_written,  // one-cycle pulse, any CTRL write
  output logic        ref_lost_clear,
  output logic        band_ovr,
  output logic [2:0]  band_value,
  output logic        code_ovr,
  output logic [3:0]  code_value,

  input  logic        lock,
  input  logic        ready,
  input  logic        ref_lost,
  input  logic        lock_fail,
  input  logic        trim_sat,
  input  logic        meas_bad,
  input  logic        busy,
  input  logic [2:0]  band,
  input  logic [3:0]  code,
  input  logic [1:0]  restarts,
  input  logic [15:0] f3_khz,
  input  logic [15:0] f3_test_khz,
  input  logic [15:0] h1,
  input  logic [3:0]  code_fallback,
  input  logic [10:0] gain
);

  localparam logic [3:0] CTRL    = 4'd0;
  localparam logic [3:0] OVR     = 4'd1;
  localparam logic [3:0] STATUS  = 4'd2;
  localparam logic [3:0] F3      = 4'd3;
  localparam logic [3:0] F3_TEST = 4'd4;
  localparam logic [3:0] H1      = 4'd5;
  localparam logic [3:0] TABLES  = 4'd6;

  localparam logic [4:0] N_MIN = 5'd10;
  localparam logic [4:0] N_MAX = 5'd19;

  logic [4:0] n_written, n_field;
  logic       unused_wdata;

  assign unused_wdata = ^{wdata[15], wdata[13:9]};
  assign n_field      = wdata[4:0];

  // A value of n outside 10..19 is clamped to the nearer end of the range.
  always_comb begin
    if (n_field < N_MIN)      n_written = N_MIN;
    else if (n_field > N_MAX) n_written = N_MAX;
    else                      n_written = n_field;
  end

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n              <= N_MAX;
      cal_auto       <= 1'b1;
      cal_go         <= 1'b0;
      n_changed      <= 1'b0;
      ctrl_written   <= 1'b0;
      ref_lost_clear <= 1'b0;
      band_ovr       <= 1'b0;
      band_value     <= 3'd0;
      code_ovr       <= 1'b0;
      code_value     <= 4'd0;
    end else begin
      cal_go         <= 1'b0;
      n_changed      <= 1'b0;
      ctrl_written   <= we && addr == CTRL;
      ref_lost_clear <= we && addr == STATUS && wdata[14];
      if (we && addr == CTRL) begin
        n         <= n_written;
        n_changed <= (n_written != n);
        cal_auto  <= wdata[5];
        cal_go    <= wdata[6];
      end
      if (we && addr == OVR) begin
        band_ovr   <= wdata[0];
        band_value <= wdata[3:1];
        code_ovr   <= wdata[4];
        code_value <= wdata[8:5];
      end
    end
  end

  // READS
  always_comb begin
    case (addr)
      CTRL:    rdata = {9'd0, 1'b0, cal_auto, n};
      OVR:     rdata = {7'd0, code_value, code_ovr, band_value, band_ovr};
      STATUS:  rdata = {ready, ref_lost, restarts, code, band, busy, meas_bad, trim_sat, lock_fail, lock};
      F3:      rdata = f3_khz;
      F3_TEST: rdata = f3_test_khz;
      H1:      rdata = h1;
      TABLES:  rdata = {1'b0, code_fallback, gain};
      default: rdata = 16'd0;
    endcase
  end

endmodule
