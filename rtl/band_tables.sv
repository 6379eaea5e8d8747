// Fallback pump code and test-mode gain referral by band and N, written by rtl/band_tables.py.
module band_tables (
  input  logic [2:0]  band,
  input  logic [4:0]  n,
  output logic [3:0]  fallback,      // pump code nearest 2 MHz
  output logic [10:0] gain           // ring gain at N fref over that at (N + 1/2) fref, 1024 = 1
);

  // ROWS
  // One row a band, N = 19 on the left to N = 10 on the right, from the block parameters of
  // tt, ss_hot, ff_cold, tt with the schematic ring.
  // A band that none of them takes at an N is filled from the bands either side.
  logic [39:0]  codes;
  logic [119:0] gains;

  always_comb begin
    case (band)
      3'd0: begin codes = 40'h6556545444; gains = 120'h429_413_41e_42a_40f_415_419_420_3f0_41e; end  // taken at N = 10, 11, 12, 13
      3'd1: begin codes = 40'h6556546665; gains = 120'h429_413_41e_42a_40f_415_426_448_43c_423; end  // taken at N = 10, 11, 12, 14, 15, 16
      3'd2: begin codes = 40'h6556666586; gains = 120'h429_413_41e_433_415_435_433_429_465_42a; end  // taken at N = 12, 13, 14, 17, 18, 19
      3'd3: begin codes = 40'h6677658697; gains = 120'h432_417_43d_43d_41c_410_452_42d_48e_432; end  // taken at N = 10, 11, 14, 15, 16, 17
      3'd4: begin codes = 40'h766a86a897; gains = 120'h43b_41b_41e_45f_430_40f_472_432_48e_432; end  // taken at N = 12, 13, 17, 18, 19
      3'd5: begin codes = 40'ha88c98a897; gains = 120'h457_42b_41e_481_443_40d_472_432_48e_432; end  // taken at N = 14, 15, 16
      3'd6: begin codes = 40'heb9c98a897; gains = 120'h472_43a_41e_481_443_40d_472_432_48e_432; end  // taken at N = 17, 18, 19
      3'd7: begin codes = 40'heb9c98a897; gains = 120'h472_43a_41e_481_443_40d_472_432_48e_432; end
      default: begin codes = '0; gains = '0; end
    endcase
  end

  // N outside the normal range keeps the preset code and no gain correction.
  always_comb begin
    if (n >= 5'd10 && n <= 5'd19) begin
      fallback = codes[4 * (int'(n) - 10) +: 4];
      gain     = gains[12 * (int'(n) - 10) +: 11];
    end else begin
      fallback = 4'd6;
      gain     = 11'd1024;
    end
  end

endmodule
