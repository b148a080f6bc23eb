// Self-test logic of the pixel tile or the column: March C- controller and the test multiplexer on its pins.
`timescale 1ns/1ps

module pixel_tile_bist #(
  parameter int ROWS = 16,
  parameter int ADDRESS_BITS = 4,
  parameter int BANKS = 1           // one hold pin a bank
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // TESTER PINS
  input  logic                      bist_start,
  output logic                      bist_done,
  output logic                      bist_fail,
  output logic                      bist_active,

  // FUNCTIONAL PINS
  input  logic [ADDRESS_BITS-1:0]   func_a,
  input  logic [15:0]               func_d,
  input  logic                      func_pre_n,
  input  logic                      func_wl_en,
  input  logic                      func_we,
  input  logic                      func_sae,
  input  logic [BANKS-1:0]          func_hold,

  // TILE PINS
  output logic [ADDRESS_BITS-1:0]   a,
  output logic [15:0]               d,
  output logic                      pre_n,
  output logic                      wl_en,
  output logic                      we,
  output logic                      sae,
  output logic [BANKS-1:0]          hold,
  input  logic [15:0]               q
);

  logic [ADDRESS_BITS-1:0] test_a;
  logic [15:0] test_d;
  logic        test_pre_n, test_wl_en, test_we, test_sae;

  march_c_bist #(.ROWS(ROWS), .ADDRESS_BITS(ADDRESS_BITS)) controller (
    .clk        (clk),
    .rst_n      (rst_n),
    .bist_start (bist_start),
    .q          (q),
    .a          (test_a),
    .d          (test_d),
    .pre_n      (test_pre_n),
    .wl_en      (test_wl_en),
    .we         (test_we),
    .sae        (test_sae),
    .active     (bist_active),
    .bist_done  (bist_done),
    .bist_fail  (bist_fail)
  );

  test_mux #(.ADDRESS_BITS(ADDRESS_BITS), .BANKS(BANKS)) multiplexer (
    .test_select (bist_active),
    .func_a      (func_a),
    .func_d      (func_d),
    .func_pre_n  (func_pre_n),
    .func_wl_en  (func_wl_en),
    .func_we     (func_we),
    .func_sae    (func_sae),
    .func_hold   (func_hold),
    .test_a      (test_a),
    .test_d      (test_d),
    .test_pre_n  (test_pre_n),
    .test_wl_en  (test_wl_en),
    .test_we     (test_we),
    .test_sae    (test_sae),
    .a           (a),
    .d           (d),
    .pre_n       (pre_n),
    .wl_en       (wl_en),
    .we          (we),
    .sae         (sae),
    .hold        (hold)
  );

endmodule
