// Test-only wrapper that injects memory faults and pin skew between the self-test pins and the tile model.
`timescale 1ns/1ps

module faulty_tile #(
  parameter int ADDRESS_BITS = 4,
  parameter int BANKS = 1
) (
  input  int          kind,
  input  int          row,
  input  int          column,
  input  int          value,
  input  int          forced,
  input  int          other_row,
  input  int          other_column,
  input  logic [ADDRESS_BITS-1:0] a,
  input  logic [15:0] d,
  output logic [15:0] q,
  input  logic        pre_n, wl_en, we, sae,
  input  logic [BANKS-1:0] hold
);

  // FAULT KINDS
  localparam int NONE = 0;
  localparam int STUCK_AT = 1;           // faulty_bit (row, column) stuck at value
  localparam int TRANSITION = 2;         // faulty_bit (row, column) cannot change to value
  localparam int COUPLING_SET = 3;       // aggressor (row, column) changing to value forces the victim_bit to forced
  localparam int COUPLING_INVERT = 4;    // aggressor (row, column) changing to value inverts the victim_bit
  localparam int ADDRESS_ALIAS = 5;      // address row selects other_row
  localparam int ADDRESS_BIT_STUCK = 6;  // address bit column stuck at value
  localparam int SENSE_STUCK = 7;        // q bit column stuck at value
  localparam int SAE_LATE = 8;           // sae 2 ns late
  localparam int WL_LATE = 9;            // wl_en 1 ns late
  localparam int PRECHARGE_LATE = 10;    // pre_n 6 ns late

  logic [ADDRESS_BITS-1:0] a_tile;
  logic [15:0] d_tile, q_tile;
  logic        pre_n_tile, wl_en_tile, sae_tile;
  logic        pre_n_late, wl_en_late, sae_late;

  real electrode [0:256 * BANKS - 1];

  // Hold is low while the test runs, so a coarse electrode step costs nothing here
  pixel_tile #(.BANKS(BANKS), .T_STEP_NS(0.1)) tile (
    .a(a_tile), .d(d_tile), .q(q_tile), .pre_n(pre_n_tile), .wl_en(wl_en_tile),
    .we(we), .sae(sae_tile), .hold(hold), .electrode(electrode)
  );

  // PIN SKEW
  always @(pre_n) pre_n_late <= #6 pre_n;
  always @(wl_en) wl_en_late <= #1 wl_en;
  always @(sae) sae_late <= #2 sae;

  assign pre_n_tile = (kind == PRECHARGE_LATE) ? pre_n_late : pre_n;
  assign wl_en_tile = (kind == WL_LATE) ? wl_en_late : wl_en;
  assign sae_tile = (kind == SAE_LATE) ? sae_late : sae;

  // ADDRESS DECODER
  always @* begin
    a_tile = a;
    if (kind == ADDRESS_ALIAS && a == row)
      a_tile = other_row;
    if (kind == ADDRESS_BIT_STUCK)
      a_tile[column] = value[0];
  end

  // CELL SHADOWS
  // faulty_bit and victim_bit follow the faulty cell and the coupled victim cell (other_row, other_column).
  // With other_row = row the victim shares the aggressor's word, and a write that moves the aggressor
  // overrides the victim's own written bit.
  logic faulty_bit, victim_bit;

  initial begin
    faulty_bit = 1'bx;
    victim_bit = 1'bx;
  end

  // WRITE PATH
  // d_tile follows a, d and we only, so it never moves while wl_en is high.
  always @(a or d or we) begin
    d_tile = d;
    if (we === 1'b1 && a == row) begin
      if (kind == STUCK_AT)
        d_tile[column] = value[0];
      if (kind == TRANSITION && faulty_bit === !value[0] && d[column] === value[0])
        d_tile[column] = faulty_bit;
    end
  end

  always @(negedge wl_en_tile)
    if (we === 1'b1) begin
      if (a_tile == other_row)
        victim_bit = d_tile[other_column];
      if (a_tile == row) begin
        if (faulty_bit === !value[0] && d_tile[column] === value[0]) begin
          if (kind == COUPLING_SET)
            victim_bit = forced[0];
          if (kind == COUPLING_INVERT)
            victim_bit = !victim_bit;
        end
        faulty_bit = d_tile[column];
      end
    end

  // READ PATH
  logic [ADDRESS_BITS-1:0] row_opened, row_read;

  always @(posedge wl_en_tile) row_opened = a_tile;
  always @(posedge sae_tile) row_read <= #1 row_opened;

  always @* begin
    q = q_tile;
    if ((kind == COUPLING_SET || kind == COUPLING_INVERT) && row_read == other_row)
      q[other_column] = victim_bit;
    if (kind == SENSE_STUCK)
      q[column] = value[0];
  end

endmodule
