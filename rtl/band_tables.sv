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
      3'd0: begin codes = 40'h6546565554; gains = 120'h429_413_41e_42a_40f_42a_419_420_421_41d; end  // taken at N = 10, 11, 12, 13, 14
      3'd1: begin codes = 40'h6546557556; gains = 120'h429_413_41e_42a_40f_415_44d_42d_433_423; end  // taken at N = 10, 11, 12, 13, 14, 15, 16
      3'd2: begin codes = 40'h6549665577; gains = 120'h429_413_41e_45c_434_421_42c_429_474_422; end  // taken at N = 10, 11, 12, 13, 14, 15, 16, 17, 18, 19
      3'd3: begin codes = 40'h8666658976; gains = 120'h457_42f_426_435_421_410_48d_41c_45a_40d; end  // taken at N = 10, 11, 12, 13, 14, 15, 16, 17, 18, 19
      3'd4: begin codes = 40'h6665b98676; gains = 120'h430_420_41f_408_462_415_449_415_45a_40d; end  // taken at N = 12, 13, 14, 15, 16, 17, 18, 19
      3'd5: begin codes = 40'h6eb9768676; gains = 120'h416_491_443_44f_445_3f0_449_415_45a_40d; end  // taken at N = 14, 15, 16, 17, 18, 19
      3'd6: begin codes = 40'ha876768676; gains = 120'h442_43d_409_41c_445_3f0_449_415_45a_40d; end  // taken at N = 16, 17, 18, 19
      3'd7: begin codes = 40'h7876768676; gains = 120'h3f7_43d_409_41c_445_3f0_449_415_45a_40d; end  // taken at N = 19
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
