// Digital controller of the PLL: start-up, band search, lock, registers and bandwidth self-test.
module pll_logic #(
  parameter int SETTLE_CYCLES = 250
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        q,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [4:0]  p,
  output logic [2:0]  band,
  output logic [3:0]  code,
  output logic        en,
  output logic        pre,
  output logic        ten,
  output logic        lock,
  output logic        ready,         // clk_out usable
  output logic        ref_lost,      // sticky
  output logic        lock_fail,
  output logic        trim_sat,
  output logic        meas_bad
);

  logic        rst_sync_n, rst_meta_n;
  logic [4:0]  n;
  logic        cal_auto, cal_go, n_changed, ctrl_written, ref_lost_clear, ref_gone;
  logic        band_ovr, code_ovr;
  logic [2:0]  band_value, band_searched;
  logic [3:0]  code_value, code_trimmed;
  logic        search_start, search_done;
  logic [7:0]  fb_count;
  logic        acquire, locked, lock_lost;
  logic        trim_start, trim_abort, trim_done, busy, leave, left;
  logic        lock_held, ready_held;
  logic [1:0]  restarts;
  logic        meas_start, meas_done, reading_bad, s;
  logic [15:0] reading_f3, reading_f3_test, reading_h1;
  logic [15:0] f3_khz, f3_test_khz, h1;
  logic [3:0]  code_fallback;
  logic [10:0] gain;

  // RESET
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
    else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};
  end

  // CONTROL
  regs u_regs (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .addr, .wdata, .we, .rdata,
    .n, .cal_auto, .cal_go, .n_changed, .ctrl_written, .ref_lost_clear,
    .band_ovr, .band_value, .code_ovr, .code_value,
    .lock, .ready, .ref_lost, .lock_fail, .trim_sat, .meas_bad, .busy, .band, .code, .restarts,
    .f3_khz, .f3_test_khz, .h1, .code_fallback, .gain
  );

  seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) u_seq (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .n_changed, .ctrl_written, .ref_gone, .band_ovr, .search_done, .locked, .lock_lost, .cal_auto,
    .cal_go, .trim_done, .left,
    .en, .pre, .search_start, .acquire, .trim_start, .trim_abort, .leave, .busy, .lock(lock_held),
    .ready(ready_held), .lock_fail, .restarts
  );

  // The reference's absence clears lock and ready at once, because the flops behind them stop with
  // it.
  ref_watch u_ref_watch (
    .ref_clk, .fb, .rst_n(rst_sync_n), .clear(ref_lost_clear), .gone(ref_gone), .lost(ref_lost)
  );

  assign lock  = lock_held & ~ref_gone;
  assign ready = ready_held & ~ref_gone;

  band_search u_band_search (
    .clk(ref_clk), .rst_n(rst_sync_n), .fb,
    .start(search_start), .band(band_searched), .done(search_done), .fb_count
  );

  lock_det u_lock_det (
    .clk(ref_clk), .rst_n(rst_sync_n), .run(acquire), .fb_count,
    .locked, .lost(lock_lost)
  );

  // SELF-TEST
  band_tables u_band_tables (.band, .n, .fallback(code_fallback), .gain);

  bw_trim u_bw_trim (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .start(trim_start), .abort(trim_abort), .load(pre), .code_ovr, .code_value, .fallback(code_fallback),
    .meas_start, .meas_done, .reading_bad, .reading_f3, .reading_f3_test, .reading_h1,
    .code(code_trimmed), .done(trim_done), .trim_sat, .meas_bad, .f3_khz, .f3_test_khz, .h1
  );

  bw_meas u_bw_meas (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .run(busy), .start(meas_start), .abort(trim_abort), .leave, .n, .gain, .q,
    .s, .left, .done(meas_done), .bad(reading_bad),
    .f3_khz(reading_f3), .f3_test_khz(reading_f3_test), .h1(reading_h1)
  );

  // OUTPUTS
  assign ten  = busy;
  assign band = band_ovr ? band_value : band_searched;
  assign code = code_ovr ? code_value : code_trimmed;

  // p moves on the falling edge because the divider captures it on fb's rise, which comes near the
  // rising edge in lock.
  always_ff @(negedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) p <= 5'd19;
    else             p <= n + {4'd0, ten & s};
  end

endmodule
