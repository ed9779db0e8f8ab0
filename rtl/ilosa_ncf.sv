// =============================================================================
// ilosa_ncf.sv  MASH 2-2 noise-cancellation filter
// =============================================================================

`timescale 1ns / 1ps

module ilosa_ncf (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               y1,
  input  logic        [6:0]  y2t,
  input  logic        [6:0]  trim_code,
  output logic signed [23:0] dout
);

  // ---------------------------------------------------------------------------
  // Coefficients from the drawn unit counts
  // ---------------------------------------------------------------------------
  // c1 = 376/75 and K = 448/75, so with y2 = level/7, 1 + t = (3136 + code)/3200
  // and the resonator factor 11/400, both paths share one denominator:
  //   DOUT = 4096 * (10000 s + (3136 + code) r) / 46875
  //   s    = 752 y1(n-2) - 1129 y1(n-3) + 527 y1(n-4)
  //   r    = 400 w(n) + 11 w(n-2),  w = (1 - z^-1)^2 level
  // The division by 46875 is the only inexact step. It is a 27-bit reciprocal
  // with 30 fraction bits, rounded, so DOUT is within 0.52 LSB of exact.

  localparam logic signed [11:0] H1_TAP2     =  12'sd752;
  localparam logic signed [11:0] H1_TAP3     = -12'sd1129;
  localparam logic signed [11:0] H1_TAP4     =  12'sd527;
  localparam logic        [11:0] TRIM_BASE   =  12'd3136;
  localparam logic signed [27:0] RECIPROCAL  =  28'sd93824992;  // round(2^42 / 46875)
  localparam int                 SCALE_SHIFT =  30;

  // ---------------------------------------------------------------------------
  // Input decode
  // ---------------------------------------------------------------------------

  logic signed [1:0] y1_sign;
  logic signed [3:0] y2_level;
  logic        [2:0] ones;

  always_comb begin
    ones = 3'd0;
    for (int k = 0; k < 7; k++)
      ones = ones + {2'd0, y2t[k]};
  end

  assign y1_sign  = y1 ? 2'sd1 : -2'sd1;
  assign y2_level = 4'($signed({1'b0, ones, 1'b0}) - 5'sd7);

  // ---------------------------------------------------------------------------
  // Sample histories and trim, falling edge
  // ---------------------------------------------------------------------------
  // Zero in both histories stands for no sample, so DOUT starts from 0
  // after reset instead of from a full-scale step.

  logic signed [1:0]  y1_history [0:4];
  logic signed [3:0]  y2_history [0:4];
  logic        [11:0] trim_factor;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 5; k++) begin
        y1_history[k] <= '0;
        y2_history[k] <= '0;
      end
      trim_factor <= '0;
    end else begin
      y1_history[0] <= y1_sign;
      y2_history[0] <= y2_level;
      for (int k = 1; k < 5; k++) begin
        y1_history[k] <= y1_history[k-1];
        y2_history[k] <= y2_history[k-1];
      end
      trim_factor <= TRIM_BASE + {5'd0, trim_code};
    end
  end

  // ---------------------------------------------------------------------------
  // H1 path
  // ---------------------------------------------------------------------------

  logic signed [13:0] h1_sum;

  assign h1_sum = H1_TAP2 * y1_history[2] +
                  H1_TAP3 * y1_history[3] +
                  H1_TAP4 * y1_history[4];

  // ---------------------------------------------------------------------------
  // H2 path
  // ---------------------------------------------------------------------------

  logic signed [5:0]  second_difference;
  logic signed [5:0]  second_difference_delayed;
  logic signed [14:0] resonated;
  logic signed [27:0] h2_sum;

  assign second_difference         = y2_history[0] - 2 * y2_history[1] + y2_history[2];
  assign second_difference_delayed = y2_history[2] - 2 * y2_history[3] + y2_history[4];
  assign resonated                 = 15'sd400 * second_difference +
                                     15'sd11  * second_difference_delayed;
  assign h2_sum                    = resonated * $signed({1'b0, trim_factor});

  // ---------------------------------------------------------------------------
  // Common scaling and output register
  // ---------------------------------------------------------------------------

  logic signed [27:0] numerator;
  logic signed [55:0] scaled;

  assign numerator = 28'sd10000 * h1_sum + h2_sum;
  assign scaled    = numerator * RECIPROCAL + (56'sd1 <<< (SCALE_SHIFT - 1));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      dout <= '0;
    else
      dout <= scaled[SCALE_SHIFT +: 24];
  end

endmodule
