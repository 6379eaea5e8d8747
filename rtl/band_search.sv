// Band choice by counting divider edges with the loop open.
module band_search #(
  parameter int COUNT_CYCLES = 64,
  parameter int GAP_CYCLES   = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       start,
  output logic [2:0] band,
  output logic       done,           // one-cycle pulse
  output logic [7:0] fb_count        // fb edges so far, in the clk domain
);

  localparam logic [7:0] TARGET = 8'(COUNT_CYCLES);
  localparam int TIMER_WIDTH = $clog2(COUNT_CYCLES + GAP_CYCLES + 1);

  // FB COUNTER
  logic [7:0] fb_binary, fb_gray, gray_sampled;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= 8'd0;
      fb_gray   <= 8'd0;
    end else begin
      fb_binary <= fb_binary + 8'd1;
      fb_gray   <= (fb_binary + 8'd1) ^ ((fb_binary + 8'd1) >> 1);
    end
  end

  // The Gray word is sampled on the falling edge because fb edges arrive near the rising edge in lock.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) gray_sampled <= 8'd0;
    else        gray_sampled <= fb_gray;
  end

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) fb_count <= 8'd0;
    else        fb_count <= gray_to_binary(gray_sampled);
  end

  // SEARCH
  typedef enum logic [1:0] {IDLE, GAP, COUNT} state_t;
  state_t state;

  logic [TIMER_WIDTH-1:0] timer;
  logic [7:0] fb_start, edges;
  logic [2:0] kept, next_kept;       // bits decided so far
  logic       slow;
  logic [1:0] bit_index;
  logic       fourth;                // counting band 0 after the binary steps
  logic       below_valid;
  logic [7:0] below_count, above_count;

  assign edges     = fb_count - fb_start;
  assign slow      = edges < TARGET;
  assign next_kept = slow ? band : kept;

  function automatic logic [2:0] nearer(input logic [2:0] low_band, input logic [7:0] low_count,
                                        input logic [7:0] high_count);
    if (low_count >= TARGET)                            return low_band;
    else if (TARGET - low_count < high_count - TARGET)  return low_band;
    else                                                return low_band + 3'd1;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      fb_start    <= 8'd0;
      kept        <= 3'd0;
      bit_index   <= 2'd0;
      fourth      <= 1'b0;
      below_valid <= 1'b0;
      below_count <= 8'd0;
      above_count <= 8'd0;
      band        <= 3'd0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;

      // A start in the middle of a search begins a new one.
      if (start) begin
        kept        <= 3'd0;
        bit_index   <= 2'd2;
        fourth      <= 1'b0;
        below_valid <= 1'b0;
        band        <= 3'b100;
        timer       <= TIMER_WIDTH'(GAP_CYCLES - 1);
        state       <= GAP;
      end else case (state)
        IDLE: ;

        GAP: if (timer == 0) begin
          fb_start <= fb_count;
          timer    <= TIMER_WIDTH'(COUNT_CYCLES - 1);
          state    <= COUNT;
        end else timer <= timer - 1'b1;

        COUNT: if (timer == 0) begin
          timer <= TIMER_WIDTH'(GAP_CYCLES - 1);
          state <= GAP;
          if (fourth) begin
            band  <= nearer(3'd0, edges, above_count);
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            kept <= next_kept;
            if (slow) below_count <= edges;
            else      above_count <= edges;
            below_valid <= below_valid | slow;

            if (bit_index != 0) begin
              bit_index <= bit_index - 1'b1;
              band      <= next_kept | (3'b001 << (bit_index - 1'b1));
            end else if (!slow && !below_valid) begin
              // Band 0 has not been counted yet, so it gets the fourth count.
              fourth <= 1'b1;
              band   <= 3'd0;
            end else if (next_kept == 3'd7) begin
              band  <= 3'd7;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              band  <= nearer(next_kept, slow ? edges : below_count, slow ? above_count : edges);
              done  <= 1'b1;
              state <= IDLE;
            end
          end
        end else timer <= timer - 1'b1;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
