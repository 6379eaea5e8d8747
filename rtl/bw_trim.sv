// Pump code trim from self-test bandwidth readings.
module bw_trim #(
  parameter logic [15:0] TARGET_KHZ  = 16'd2000,
  parameter logic [3:0]  PRESET_CODE = 4'd6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        code_ovr,      // one reading at the override code, no search
  input  logic [3:0]  code_value,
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

  logic [3:0]  start_code;
  logic        have_previous, previous_high;
  logic [15:0] previous_f3, previous_f3_test, previous_h1;
  logic        reading_high;
  logic [15:0] error_now, error_previous;

  assign reading_high   = reading_f3 > TARGET_KHZ;
  assign error_now      = reading_high ? reading_f3 - TARGET_KHZ : TARGET_KHZ - reading_f3;
  assign error_previous = previous_high ? previous_f3 - TARGET_KHZ : TARGET_KHZ - previous_f3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      code             <= PRESET_CODE;
      start_code       <= PRESET_CODE;
      meas_start       <= 1'b0;
      done             <= 1'b0;
      trim_sat         <= 1'b0;
      meas_bad         <= 1'b0;
      have_previous    <= 1'b0;
      previous_high    <= 1'b0;
      previous_f3      <= 16'd0;
      previous_f3_test <= 16'd0;
      previous_h1      <= 16'd0;
      f3_khz           <= 16'd0;
      f3_test_khz      <= 16'd0;
      h1               <= 16'd0;
    end else begin
      meas_start <= 1'b0;
      done       <= 1'b0;

      if (abort) begin
        // An interrupted trim leaves the code it started from.
        state <= IDLE;
        code  <= start_code;
      end else begin
        case (state)
          IDLE: if (start) begin
            start_code    <= code;
            have_previous <= 1'b0;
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

            // A reading that cannot be trusted falls back to the preset code.
            if (reading_bad) begin
              meas_bad <= 1'b1;
              code     <= PRESET_CODE;
            end else if (code_ovr) begin
              code <= code_value;

            // The step that crosses the target ends the walk on the nearer code.
            end else if (have_previous && reading_high != previous_high) begin
              if (error_previous < error_now) begin
                code        <= reading_high ? code - 4'd1 : code + 4'd1;
                f3_khz      <= previous_f3;
                f3_test_khz <= previous_f3_test;
                h1          <= previous_h1;
              end
            end else if (reading_f3 != TARGET_KHZ) begin
              if (reading_high ? code == 4'd0 : code == 4'd15) begin
                trim_sat <= 1'b1;

              // Otherwise step one code towards the target and read again.
              end else begin
                code             <= reading_high ? code - 4'd1 : code + 4'd1;
                have_previous    <= 1'b1;
                previous_high    <= reading_high;
                previous_f3      <= reading_f3;
                previous_f3_test <= reading_f3_test;
                previous_h1      <= reading_h1;
                state            <= MEASURE;
                done             <= 1'b0;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
