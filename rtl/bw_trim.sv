// Pump code trim from self-test bandwidth readings.
module bw_trim #(
  parameter logic [15:0] TARGET_KHZ  = 16'd2000,
  parameter logic [3:0]  PRESET_CODE = 4'd6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        load,          // preset and search: fallback code, no reading
  input  logic        code_ovr,      // one reading at the override code, no search
  input  logic [3:0]  code_value,
  input  logic [3:0]  fallback,      // code kept when a reading cannot be trusted
  output logic        meas_start,
  input  logic        meas_done,
  input  logic        reading_bad,
  input  logic [15:0] reading_f3,
  input  logic [15:0] reading_f3_test,
  input  logic [15:0] reading_h1,
  output logic [3:0]  code,
  output logic        done,          // one-cycle pulse
  output logic        trim_sat,
  output logic        meas_bad,
  output logic [15:0] f3_khz,
  output logic [15:0] f3_test_khz,
  output logic [15:0] h1
);

  typedef enum logic [1:0] {IDLE, MEASURE, WAIT} state_t;
  state_t state;

  logic        have_previous, previous_high, confirming;
  logic [15:0] chosen_f3;
  logic [15:0] previous_f3;
  logic        reading_high;
  logic [15:0] error_now, error_previous, mismatch;

  assign reading_high   = reading_f3 > TARGET_KHZ;
  assign error_now      = reading_high ? reading_f3 - TARGET_KHZ : TARGET_KHZ - reading_f3;
  assign error_previous = previous_high ? previous_f3 - TARGET_KHZ : TARGET_KHZ - previous_f3;
  assign mismatch       = reading_f3 > chosen_f3 ? reading_f3 - chosen_f3 : chosen_f3 - reading_f3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      code             <= PRESET_CODE;
      meas_start       <= 1'b0;
      done             <= 1'b0;
      trim_sat         <= 1'b0;
      meas_bad         <= 1'b0;
      have_previous    <= 1'b0;
      confirming       <= 1'b0;
      chosen_f3        <= 16'd0;
      previous_high    <= 1'b0;
      previous_f3      <= 16'd0;
      f3_khz           <= 16'd0;
      f3_test_khz      <= 16'd0;
      h1               <= 16'd0;
    end else begin
      meas_start <= 1'b0;
      done       <= 1'b0;

      // Every search ends on the fallback code of its band and N, and the readings of another band, N
      // or code are cleared with it.
      if (load) begin
        state       <= IDLE;
        code        <= fallback;
        trim_sat    <= 1'b0;
        meas_bad    <= 1'b0;
        f3_khz      <= 16'd0;
        f3_test_khz <= 16'd0;
        h1          <= 16'd0;
      end else if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          // The walk starts from the fallback, the code expected nearest the target at this band
          // and N, so a loop far from it is never read with its peaking at f1.
          IDLE: if (start) begin
            code          <= fallback;
            have_previous <= 1'b0;
            confirming    <= 1'b0;
            trim_sat      <= 1'b0;
            meas_bad      <= 1'b0;
            state         <= MEASURE;
          end

          MEASURE: begin
            meas_start <= 1'b1;
            state      <= WAIT;
          end

          WAIT: if (meas_done) begin
            f3_khz      <= reading_f3;
            f3_test_khz <= reading_f3_test;
            h1          <= reading_h1;
            state       <= IDLE;
            done        <= 1'b1;

            // A reading that cannot be trusted keeps the fallback code.
            if (reading_bad) begin
              meas_bad <= 1'b1;
              code     <= fallback;

            // The final code is read again and must give what chose it, so a stream that failed
            // inside an earlier reading never leaves a wrong code behind.
            end else if (confirming) begin
              if (mismatch > chosen_f3 >> 3) begin
                meas_bad <= 1'b1;
                code     <= fallback;
              end
            end else if (code_ovr) begin
              code <= code_value;

            // The step that crosses the target ends the walk on the nearer code.
            end else if (have_previous && reading_high != previous_high) begin
              confirming <= 1'b1;
              state      <= MEASURE;
              done       <= 1'b0;
              if (error_previous < error_now) begin
                code      <= reading_high ? code - 4'd1 : code + 4'd1;
                chosen_f3 <= previous_f3;
              end else begin
                chosen_f3 <= reading_f3;
              end
            end else if (reading_f3 == TARGET_KHZ || (reading_high ? code == 4'd0 : code == 4'd15)) begin
              trim_sat   <= reading_f3 != TARGET_KHZ;
              confirming <= 1'b1;
              chosen_f3  <= reading_f3;
              state      <= MEASURE;
              done       <= 1'b0;

            // Otherwise step one code towards the target and read again.
            end else begin
              code             <= reading_high ? code - 4'd1 : code + 4'd1;
              have_previous    <= 1'b1;
              previous_high    <= reading_high;
              previous_f3      <= reading_f3;
              state            <= MEASURE;
              done             <= 1'b0;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
