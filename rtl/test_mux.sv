// Test multiplexer between the functional pins and the self-test pins of the pixel tile or the column.
`timescale 1ns/1ps

module test_mux #(
  parameter int ADDRESS_BITS = 4,
  parameter int BANKS = 1
) (
  input  logic                      test_select,
  input  logic [ADDRESS_BITS-1:0]   func_a,
  input  logic [15:0]               func_d,
  input  logic                      func_pre_n,
  input  logic                      func_wl_en,
  input  logic                      func_we,
  input  logic                      func_sae,
  input  logic [BANKS-1:0]          func_hold,
  input  logic [ADDRESS_BITS-1:0]   test_a,
  input  logic [15:0]               test_d,
  input  logic                      test_pre_n,
  input  logic                      test_wl_en,
  input  logic                      test_we,
  input  logic                      test_sae,
  output logic [ADDRESS_BITS-1:0]   a,
  output logic [15:0]               d,
  output logic                      pre_n,
  output logic                      wl_en,
  output logic                      we,
  output logic                      sae,
  output logic [BANKS-1:0]          hold
);

  // Electrodes stay blanked while the test runs
  assign a     = test_select ? test_a     : func_a;
  assign d     = test_select ? test_d     : func_d;
  assign pre_n = test_select ? test_pre_n : func_pre_n;
  assign wl_en = test_select ? test_wl_en : func_wl_en;
  assign we    = test_select ? test_we    : func_we;
  assign sae   = test_select ? test_sae   : func_sae;
  assign hold  = test_select ? '0         : func_hold;

endmodule
