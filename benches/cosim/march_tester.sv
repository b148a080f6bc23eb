// Tester that runs the self-test logic over rows 0 to 3 of the transistor tile.
`timescale 1ns/1ps

module march_tester (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bist_start,
  input  logic [15:0] q,
  output logic [3:0]  a,
  output logic [15:0] d,
  output logic        pre_n,
  output logic        wl_en,
  output logic        we,
  output logic        sae,
  output logic        hold,
  output logic        bist_done,
  output logic        bist_fail
);

  logic bist_active;

  // SELF-TEST LOGIC
  pixel_tile_bist #(.ROWS(4)) logic_under_test (
    .clk         (clk),
    .rst_n       (rst_n),
    .bist_start  (bist_start),
    .bist_done   (bist_done),
    .bist_fail   (bist_fail),
    .bist_active (bist_active),
    .func_a      (4'd0),
    .func_d      (16'd0),
    .func_pre_n  (1'b1),
    .func_wl_en  (1'b0),
    .func_we     (1'b0),
    .func_sae    (1'b0),
    .func_hold   (1'b0),
    .a           (a),
    .d           (d),
    .pre_n       (pre_n),
    .wl_en       (wl_en),
    .we          (we),
    .sae         (sae),
    .hold        (hold),
    .q           (q)
  );

endmodule
