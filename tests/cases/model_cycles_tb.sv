// Cycle-table checks of the tile model's write, read, timing flags and Hold.
`timescale 1ns/1ps

module model_cycles_tb;

  logic [3:0]  a = 0;
  logic [15:0] d = 0;
  logic [15:0] q;
  logic        pre_n = 1, wl_en = 0, we = 0, sae = 0, hold = 0;
  real         electrode [0:255];
  int          failures = 0;
  int          checks = 0;

  pixel_tile #(.T_FIRST_NS(1.5), .T_STAGE_NS(0.2), .TAU_EL_NS(0.4), .T_SENSE_NS(2.0)) dut (
    .a, .d, .q, .pre_n, .wl_en, .we, .sae, .hold, .electrode
  );

  task automatic expect_word(input string what, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %h, want %h", what, got, want);
    end
  endtask

  task automatic expect_near(input string what, input real got, input real want, input real tolerance);
    checks++;
    if (got > want + tolerance || got < want - tolerance) begin
      failures++;
      $display("FAIL %s: got %f, want %f", what, got, want);
    end
  endtask

  // CYCLES
  task automatic write_cycle(input logic [3:0] row, input logic [15:0] word);
    a = row; d = word; we = 1; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 wl_en = 0;
    #5;
  endtask

  task automatic read_cycle(input logic [3:0] row, input real sae_late_ns);
    a = row; we = 0; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 wl_en = 0;
    #(sae_late_ns) sae = 1;
    #(5 - sae_late_ns) sae = 0;
  endtask

  initial begin
    #20;

    // POWER-UP CONTENTS
    read_cycle(4'd3, 0.0);
    #1 expect_word("power-up read", q, 16'hxxxx);

    // WRITE AND READ
    write_cycle(4'd3, 16'hA5C3);
    write_cycle(4'd12, 16'h0FF0);
    read_cycle(4'd3, 0.0);
    expect_word("read row 3", q, 16'hA5C3);
    read_cycle(4'd12, 0.2);
    expect_word("read row 12, sae 0.2 ns late", q, 16'h0FF0);

    // q UNKNOWN UNTIL T_SENSE_NS AFTER SAE
    a = 4'd3; we = 0; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 wl_en = 0; sae = 1;
    #1.9 expect_word("q 1.9 ns after sae", q, 16'hxxxx);
    #0.2 expect_word("q 2.1 ns after sae", q, 16'hA5C3);
    #2.9 sae = 0;
    #10 expect_word("q held after sae falls", q, 16'hA5C3);

    // SAE OFF THE TABLE
    read_cycle(4'd3, 1.0);
    expect_word("sae 1 ns late", q, 16'hxxxx);
    read_cycle(4'd3, 0.0);
    expect_word("read row 3 again", q, 16'hA5C3);

    // PRECHARGE DURING THE WORD LINE
    a = 4'd3; we = 0; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #2 pre_n = 0;
    #1 pre_n = 1;
    #2 wl_en = 0; sae = 1;
    #5 sae = 0;
    expect_word("read with pre_n low under wl_en", q, 16'hxxxx);

    a = 4'd5; d = 16'h1234; we = 1; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #2 pre_n = 0;
    #1 pre_n = 1;
    #2 wl_en = 0;
    #5;
    read_cycle(4'd5, 0.0);
    expect_word("write with pre_n low under wl_en", q, 16'hxxxx);

    // DATA MOVED DURING THE WORD LINE
    write_cycle(4'd6, 16'h5555);
    a = 4'd6; d = 16'h00FF; we = 1; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #2 d = 16'hFF00;
    #3 wl_en = 0;
    #5;
    read_cycle(4'd6, 0.0);
    expect_word("write with d moved under wl_en", q, 16'hxxxx);

    // SAE AND WL_EN IN ONE TIME STEP, BOTH ORDERS
    write_cycle(4'd9, 16'hC0DE);
    a = 4'd9; we = 0; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 begin sae <= 1; wl_en <= 0; end
    #5 sae = 0;
    expect_word("sae scheduled before the wl_en fall", q, 16'hC0DE);
    a = 4'd9; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 begin wl_en <= 0; sae <= 1; end
    #5 sae = 0;
    expect_word("sae scheduled after the wl_en fall", q, 16'hC0DE);

    // PINS MOVING AT THE WL_EN FALL AND DURING A READ
    a = 4'd10; d = 16'h7E57; we = 1; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 begin a <= 4'd11; d <= 16'h0000; wl_en <= 0; end
    #5 we = 0;
    read_cycle(4'd10, 0.0);
    expect_word("write with pins moving at the wl_en fall", q, 16'h7E57);
    a = 4'd10; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #2 d = 16'h1111;
    #3 wl_en = 0; sae = 1;
    #5 sae = 0;
    expect_word("read with d moving", q, 16'h7E57);
    read_cycle(4'd10, 0.0);
    expect_word("row kept after a read with d moving", q, 16'h7E57);

    // WE RISING DURING A READ PULSE
    a = 4'd10; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #2 we = 1;
    #3 wl_en = 0; sae = 1;
    #5 sae = 0; we = 0;
    expect_word("read with we rising", q, 16'hxxxx);
    read_cycle(4'd10, 0.0);
    expect_word("row after we rose during a read", q, 16'hxxxx);

    // HOLD DELAYS AND ELECTRODES
    write_cycle(4'd0, 16'h0001);
    write_cycle(4'd15, 16'h8000);
    expect_near("row 0 bit 0 blanked", electrode[0], 0.0, 1e-3);
    hold = 1;
    #1.4 expect_near("row 0 before its holdb", electrode[0], 0.0, 1e-3);
    #(0.1 + 0.4 * $ln(10.0)) expect_near("row 0 at one t90", electrode[0], 1.08, 0.02);
    #20 expect_near("row 0 bit 0 driven", electrode[0], 1.2, 1e-3);
    expect_near("row 0 bit 1 held low", electrode[1], 0.0, 1e-3);
    expect_near("row 15 bit 15 driven", electrode[255], 1.2, 1e-3);
    expect_near("row 15 bit 0 held low", electrode[240], 0.0, 1e-3);
    hold = 0;
    #30 expect_near("row 15 bit 15 blanked", electrode[255], 0.0, 1e-3);

    // ROW 15 TIMING
    hold = 1;
    #(1.5 + 15 * 0.2 + 0.4 * $ln(10.0) - 0.05)
      expect_near("row 15 just before t90", electrode[255], 1.08, 0.02);
    checks++;
    if (electrode[255] >= 1.08) begin
      failures++;
      $display("FAIL row 15 reached 0.9 VDD early");
    end
    #0.1 checks++;
    if (electrode[255] < 1.08) begin
      failures++;
      $display("FAIL row 15 late at 0.9 VDD");
    end
    hold = 0;
    #30;

    // UNKNOWN BITS UNDER HOLD
    hold = 1;
    #30 checks++;
    if (dut.electrode_unknown[16 * 6] !== 1'b1 || dut.electrode_unknown[0] !== 1'b0) begin
      failures++;
      $display("FAIL unknown electrode flags");
    end
    expect_near("row 6 unknown level", electrode[16 * 6], 0.6, 1e-3);

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
