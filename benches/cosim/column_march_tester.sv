// Tester that runs the column's self-test logic over four words placed on rows 30 to 33 of the transistor column.
`timescale 1ns/1ps

module column_march_tester #(
  parameter int FIRST_ROW = 30
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bist_start,
  input  logic [15:0] q,
  output logic [5:0]  a,
  output logic [15:0] d,
  output logic        pre_n,
  output logic        wl_en,
  output logic        we,
  output logic        sae,
  output logic [3:0]  hold,
  output logic        bist_done,
  output logic        bist_fail
);

  logic       bist_active;
  logic [5:0] word_address;

  // The controller's background takes odd rows from its own address bit 0, which matches the
  // column's row parity only from an even first row.
  initial
    if (FIRST_ROW % 2 != 0 || FIRST_ROW + 4 > 64)
      $fatal(1, "column_march_tester: first row %0d", FIRST_ROW);

  // SELF-TEST LOGIC
  pixel_tile_bist #(.ROWS(4), .ADDRESS_BITS(6), .BANKS(4)) logic_under_test (
    .clk         (clk),
    .rst_n       (rst_n),
    .bist_start  (bist_start),
    .bist_done   (bist_done),
    .bist_fail   (bist_fail),
    .bist_active (bist_active),
    .func_a      (6'd0),
    .func_d      (16'd0),
    .func_pre_n  (1'b1),
    .func_wl_en  (1'b0),
    .func_we     (1'b0),
    .func_sae    (1'b0),
    .func_hold   (4'd0),
    .a           (word_address),
    .d           (d),
    .pre_n       (pre_n),
    .wl_en       (wl_en),
    .we          (we),
    .sae         (sae),
    .hold        (hold),
    .q           (q)
  );

  // ROW PLACEMENT
  assign a = word_address + 6'(FIRST_ROW);

endmodule
