// Bank checks of the column model: each bank's rows follow their own Hold pin and its two fits.
`timescale 1ns/1ps

module model_banks_tb;

  logic [5:0]  a = 0;
  logic [15:0] d = 0;
  logic [15:0] q;
  logic        pre_n = 1, wl_en = 0, we = 0, sae = 0;
  logic [3:0]  hold = 0;
  real         electrode [0:1023];
  int          failures = 0;
  int          checks = 0;

  pixel_tile #(.BANKS(4), .T_FIRST_NS(1.5), .T_STAGE_NS(0.2), .TAU_EL_NS(0.4),
               .T_FIRST_FALL_NS(0.8), .T_STAGE_FALL_NS(0.1), .TAU_FALL_NS(0.2)) dut (
    .a, .d, .q, .pre_n, .wl_en, .we, .sae, .hold, .electrode
  );

  task automatic expect_near(input string what, input real got, input real want, input real tolerance);
    checks++;
    if (got > want + tolerance || got < want - tolerance) begin
      failures++;
      $display("FAIL %s: got %f, want %f", what, got, want);
    end
  endtask

  task automatic write_cycle(input int row, input logic [15:0] word);
    a = row; d = word; we = 1; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 wl_en = 0;
    #5;
  endtask

  task automatic read_cycle(input int row, input logic [15:0] want);
    a = row; we = 0; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 wl_en = 0; sae = 1;
    #5 sae = 0;
    checks++;
    if (q !== want) begin
      failures++;
      $display("FAIL read of row %0d: got %h, want %h", row, q, want);
    end
  endtask

  initial begin
    // WORDS IN EVERY BANK
    write_cycle(5, 16'hFFFF);
    write_cycle(20, 16'hFFFF);
    write_cycle(40, 16'hFFFF);
    write_cycle(63, 16'hFFFF);
    read_cycle(20, 16'hFFFF);
    read_cycle(63, 16'hFFFF);

    // BANK 2 ALONE, ROW 40 IS ITS STAGE 8
    hold[2] = 1;
    #(1.5 + 8 * 0.2 + 0.4 * $ln(10.0) - 0.05);
    expect_near("row 40 just before t90", electrode[16 * 40], 1.08, 0.02);
    if (electrode[16 * 40] >= 1.08) begin
      failures++;
      $display("FAIL row 40 early");
    end
    #20;
    expect_near("row 40 driven", electrode[16 * 40 + 15], 1.2, 1e-3);
    expect_near("row 5 blanked", electrode[16 * 5], 0.0, 1e-3);
    expect_near("row 20 blanked", electrode[16 * 20], 0.0, 1e-3);
    expect_near("row 63 blanked", electrode[16 * 63], 0.0, 1e-3);

    // ITS FALL WITH THE FALL FITS
    hold[2] = 0;
    #(0.8 + 8 * 0.1 + 0.2 * $ln(10.0) + 0.02);
    expect_near("row 40 just after t10", electrode[16 * 40], 0.12, 0.02);
    if (electrode[16 * 40] > 0.12) begin
      failures++;
      $display("FAIL row 40 late on the fall");
    end

    // ALL PINS, ROW 63 AS LATE AS ROW 15 OF ONE BANK
    #20;
    hold = 4'b1111;
    #(1.5 + 15 * 0.2 + 0.4 * $ln(10.0) + 0.05);
    expect_near("row 63 just after t90", electrode[16 * 63], 1.08, 0.02);
    expect_near("row 5 driven", electrode[16 * 5], 1.2, 1e-3);

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
