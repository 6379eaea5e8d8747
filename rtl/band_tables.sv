// Fallback pump code and test-mode gain referral by band and N, written by rtl/band_tables.py.
module band_tables (
  input  logic [2:0]  band,
  input  logic [4:0]  n,
  output logic [3:0]  fallback,      // pump code nearest the middle of 1.5-2.5 MHz
  output logic [10:0] gain           // ring gain at N fref over that at (N + 1/2) fref, 1024 = 1
);

  // ROWS
  // One row a band, N = 19 on the left to N = 10 on the right, from the block parameters of
  // tt, ss_hot, ff_cold, ss_cold_low, ff_hot_low, ss_bcs, ff_wcs, sf, fs, tt with the schematic
  // ring.
  // A band that none of them takes at an N is filled from the bands either side.
  logic [39:0]  codes;
  logic [119:0] gains;

  always_comb begin
    case (band)
      3'd0: begin codes = 40'h5654555454; gains = 120'h41e_42b_413_41d_423_411_42f_40b_43b_42d; end  // taken at N = 10, 11, 12, 13
      3'd1: begin codes = 40'h5654556654; gains = 120'h41e_42b_413_41d_423_411_471_43e_432_431; end  // taken at N = 10, 11, 12, 13, 14, 15
      3'd2: begin codes = 40'h5654855568; gains = 120'h41e_42b_413_41d_458_430_42c_425_40a_45b; end  // taken at N = 10, 11, 12, 13, 14, 15, 16, 17, 18
      3'd3: begin codes = 40'h5765665976; gains = 120'h41e_466_436_422_42e_42d_409_45c_422_44d; end  // taken at N = 10, 11, 12, 13, 14, 15, 16, 17, 18, 19
      3'd4: begin codes = 40'h66765a8766; gains = 120'h423_420_42c_42c_3fe_469_411_44a_3f3_44d; end  // taken at N = 11, 12, 13, 14, 15, 16, 17, 18, 19
      3'd5: begin codes = 40'h668ba76766; gains = 120'h431_407_434_44e_40f_442_3f5_44a_3f3_44d; end  // taken at N = 13, 14, 15, 16, 18, 19
      3'd6: begin codes = 40'heb97676766; gains = 120'h48b_440_43c_435_408_442_3f5_44a_3f3_44d; end  // taken at N = 15, 16, 17, 18, 19
      3'd7: begin codes = 40'h8797676766; gains = 120'h437_3f4_43c_435_408_442_3f5_44a_3f3_44d; end  // taken at N = 18, 19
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
