// Self-test reading of the closed-loop bandwidth over the stimulus grid.
module bw_meas #(
  parameter int SETTLE_SAMPLES  = 1024,
  parameter int AVERAGE_SAMPLES = 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,           // test mode
  input  logic        start,
  input  logic        abort,
  input  logic        leave,         // test mode ends through the stimulus' exit ramp
  input  logic [4:0]  n,
  input  logic [10:0] gain,          // test-mode to normal-mode ring gain ratio, 1024 = 1
  input  logic        q,
  output logic        s,
  output logic        left,          // exit ramp done
  output logic        done,          // one-cycle pulse
  output logic        bad,
  output logic [15:0] f3_khz,
  output logic [15:0] f3_test_khz,
  output logic [15:0] h1
);

  localparam logic [3:0]  LAST_POINT = 4'd12;
  localparam logic [15:0] HALF_POWER = 16'd23170;   // 1/sqrt(2) in Q1.15
  localparam logic [15:0] H1_LOW     = 16'd30935;   // -0.5 dB
  localparam logic [15:0] H1_HIGH    = 16'd34709;   // +0.5 dB
  localparam logic [15:0] STIM_FLOOR  = 16'd4096;    // a quarter of the stimulus' own level
  localparam logic [15:0] RATIO_FLOOR = 16'd1024;    // -30 dB, under any loop the trim can set
  localparam logic [15:0] RATIO_CEIL  = 16'd52429;   // +4 dB, twice the peaking row
  localparam int COUNT_WIDTH = $clog2(SETTLE_SAMPLES + AVERAGE_SAMPLES + 1);

  // GRID
  // Point 0 is the f1 check. The stimulus and bandpass coefficients of each point are chosen
  // together so the tone falls within 3 kHz of the bandpass centre.
  function automatic logic [8:0] stim_coef(input logic [3:0] point);
    case (point)
      4'd0, 4'd1: return 9'd106;
      4'd2:       return 9'd119;
      4'd3:       return 9'd141;
      4'd4:       return 9'd156;
      4'd5:       return 9'd188;
      4'd6:       return 9'd216;
      4'd7:       return 9'd248;
      4'd8:       return 9'd287;
      4'd9:       return 9'd334;
      4'd10:      return 9'd379;
      4'd11:      return 9'd446;
      default:    return 9'd507;
    endcase
  endfunction

  function automatic logic [8:0] bpf_coef(input logic [3:0] point);
    case (point)
      4'd0:    return 9'd13;
      4'd1:    return 9'd105;
      4'd2:    return 9'd118;
      4'd3:    return 9'd139;
      4'd4:    return 9'd154;
      4'd5:    return 9'd184;
      4'd6:    return 9'd210;
      4'd7:    return 9'd239;
      4'd8:    return 9'd273;
      4'd9:    return 9'd312;
      4'd10:   return 9'd347;
      4'd11:   return 9'd394;
      default: return 9'd431;
    endcase
  endfunction

  function automatic logic [11:0] frequency_khz(input logic [3:0] point);
    case (point)
      4'd0:    return 12'd101;
      4'd1:    return 12'd822;
      4'd2:    return 12'd925;
      4'd3:    return 12'd1094;
      4'd4:    return 12'd1216;
      4'd5:    return 12'd1463;
      4'd6:    return 12'd1682;
      4'd7:    return 12'd1932;
      4'd8:    return 12'd2238;
      4'd9:    return 12'd2607;
      4'd10:   return 12'd2963;
      4'd11:   return 12'd3494;
      default: return 12'd3981;
    endcase
  endfunction

  // CHAIN
  typedef enum logic [3:0] {
    IDLE, CLEAR, SETTLE, AVERAGE, RATIO, EVALUATE, MULTIPLY, INTERPOLATE, NEXT, REFER_START, REFER,
    SCALE
  } state_t;
  state_t state;

  logic [3:0]  point;
  logic        source;               // 0: stimulus stream, 1: discriminator stream
  logic        clear, accumulate, restart;
  logic        d, chain_in;
  logic signed [5:0]  decimated;
  logic               decimated_valid;
  logic signed [17:0] filtered;
  logic               filtered_valid;
  logic [15:0] level, stim_level;

  assign clear      = state == CLEAR || state == IDLE;
  assign accumulate = state == AVERAGE;
  assign restart    = state == CLEAR && !source;
  assign chain_in   = source ? d : s;

  stim u_stim (
    .clk, .rst_n, .run, .restart, .leave, .f2_coef(stim_coef(point)), .s, .left
  );

  sdfd_dec u_sdfd_dec (
    .clk, .rst_n, .q, .n0(n[0]), .d
  );

  cic2 u_cic2 (
    .clk, .rst_n, .clear, .in(chain_in), .out(decimated), .valid(decimated_valid)
  );

  bpf u_bpf (
    .clk, .rst_n, .clear, .x(decimated), .x_valid(decimated_valid), .coef(bpf_coef(point)),
    .y(filtered), .y_valid(filtered_valid)
  );

  env u_env (
    .clk, .rst_n, .clear, .accumulate, .y(filtered), .y_valid(filtered_valid), .level
  );

  // DIVIDER
  logic        divide_start, divide_done;
  logic [31:0] numerator, quotient;
  logic [15:0] denominator;

  divider #(.NUM_WIDTH(32), .DEN_WIDTH(16)) u_divider (
    .clk, .rst_n, .start(divide_start), .numerator, .denominator, .quotient, .done(divide_done)
  );

  // SEQUENCE
  logic [COUNT_WIDTH-1:0] samples;
  logic [15:0] ratio, previous_ratio, first_ratio, last_ratio;
  logic        crossed, scaling, signal_bad;
  logic [11:0] step_khz, multiplier;
  logic [27:0] multiplicand;

  assign ratio    = |quotient[31:16] ? 16'hffff : quotient[15:0];
  assign step_khz = frequency_khz(point) - frequency_khz(point - 4'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      point          <= 4'd0;
      source         <= 1'b0;
      samples        <= '0;
      stim_level     <= 16'd0;
      previous_ratio <= 16'd0;
      first_ratio    <= 16'd0;
      last_ratio     <= 16'd0;
      crossed        <= 1'b0;
      scaling        <= 1'b0;
      signal_bad     <= 1'b0;
      divide_start   <= 1'b0;
      numerator      <= 32'd0;
      multiplier     <= 12'd0;
      multiplicand   <= 28'd0;
      denominator    <= 16'd0;
      done           <= 1'b0;
      bad            <= 1'b0;
      f3_khz         <= 16'd0;
      f3_test_khz    <= 16'd0;
      h1             <= 16'd0;
    end else begin
      divide_start <= 1'b0;
      done         <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: if (start) begin
            point      <= 4'd0;
            source     <= 1'b0;
            crossed    <= 1'b0;
            scaling    <= 1'b0;
            signal_bad <= 1'b0;
            state      <= CLEAR;
          end

          CLEAR: begin
            samples <= '0;
            state   <= SETTLE;
          end

          SETTLE: if (filtered_valid) begin
            if (samples == COUNT_WIDTH'(SETTLE_SAMPLES - 1)) begin
              samples <= '0;
              state   <= AVERAGE;
            end else samples <= samples + 1'b1;
          end

          // Stimulus stream first, then the discriminator stream through the same chain.
          AVERAGE: if (filtered_valid) begin
            if (samples == COUNT_WIDTH'(AVERAGE_SAMPLES - 1)) begin
              state <= CLEAR;
              if (!source) begin
                stim_level <= level;
                source     <= 1'b1;
                if (level < STIM_FLOOR) signal_bad <= 1'b1;
              end else begin
                numerator    <= {1'b0, level, 15'd0};
                denominator  <= stim_level;
                divide_start <= 1'b1;
                state        <= RATIO;
              end
            end else samples <= samples + 1'b1;
          end

          RATIO: if (divide_done) state <= EVALUATE;

          // The first point below 1/sqrt(2) is interpolated against the point before it. Every point
          // must carry the loop's own response: a stream that dies or turns to noise inside a reading
          // leaves a level under the floor, or a rise after the crossing where the loop only falls.
          EVALUATE: begin
            if (ratio < RATIO_FLOOR || ratio > RATIO_CEIL) signal_bad <= 1'b1;
            if (crossed && 17'(ratio) > 17'(previous_ratio) + 17'(previous_ratio >> 3)) signal_bad <= 1'b1;
            previous_ratio <= ratio;
            state          <= NEXT;
            if (point == 4'd0) h1 <= ratio;
            if (point == 4'd1) first_ratio <= ratio;
            if (point == LAST_POINT) last_ratio <= ratio;
            if (point != 4'd0 && !crossed && ratio < HALF_POWER) begin
              crossed <= 1'b1;
              if (point == 4'd1) begin
                f3_test_khz <= {4'd0, frequency_khz(point)};
              end else begin
                numerator    <= 32'd0;
                multiplier   <= step_khz;
                multiplicand <= 28'(previous_ratio - HALF_POWER);
                denominator  <= previous_ratio - ratio;
                state        <= MULTIPLY;
              end
            end
          end

          // Shift and add, one bit of the multiplier a cycle.
          MULTIPLY: if (multiplier == 12'd0) begin
            divide_start <= !scaling;
            if (scaling) state <= SCALE;
            else         state <= INTERPOLATE;
          end else begin
            if (multiplier[0]) numerator <= numerator + 32'(multiplicand);
            multiplier   <= multiplier >> 1;
            multiplicand <= multiplicand << 1;
          end

          INTERPOLATE: if (divide_done) begin
            f3_test_khz <= 16'(frequency_khz(point - 4'd1)) + 16'(quotient[11:0]);
            state       <= NEXT;
          end

          NEXT: if (point == LAST_POINT) begin
            if (!crossed) f3_test_khz <= {4'd0, frequency_khz(LAST_POINT)};
            state <= REFER_START;
          end else begin
            point  <= point + 4'd1;
            source <= 1'b0;
            state  <= CLEAR;
          end

          // Test mode runs the loop at n + 1/2, and the reading is referred to normal mode by
          // (2n + 1) / 2n, that is by adding f3_test / 2n, and by the ring's gain ratio between the
          // two lock points.
          REFER_START: begin
            numerator    <= 32'(f3_test_khz) + 32'(n);
            denominator  <= 16'({n, 1'b0});
            divide_start <= 1'b1;
            state        <= REFER;
          end

          REFER: if (divide_done) begin
            numerator    <= 32'd0;
            multiplier   <= {1'b0, gain};
            multiplicand <= 28'(f3_test_khz) + 28'(quotient[15:0]);
            scaling      <= 1'b1;
            state        <= MULTIPLY;
          end

          SCALE: begin
            f3_khz <= |numerator[31:26] ? 16'hffff : numerator[25:10];
            bad    <= signal_bad || h1 < H1_LOW || h1 > H1_HIGH
                      || 18'(last_ratio) * 18'd4 >= 18'(first_ratio) * 18'd3;
            done   <= 1'b1;
            state  <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
