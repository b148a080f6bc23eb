// Whole self-test of the column tester on an ideal 64-row memory, with an optional stuck bit.
`timescale 1ns/1ps

module column_march_tester_tb;

  parameter int STUCK_ROW = -1;      // row whose bit 5 reads 0, none by default

  logic        clk = 0;
  logic        rst_n = 0;
  logic        bist_start = 0;
  logic [15:0] q = '0;
  logic [5:0]  a;
  logic [15:0] d;
  logic        pre_n, wl_en, we, sae, bist_done, bist_fail;
  logic [3:0]  hold;
  logic [15:0] memory [0:63];
  int          failures = 0;
  int          checks = 0;
  int          pulses = 0;
  int          first_rows [0:3];

  column_march_tester dut (.*);

  always #2.5 clk = ~clk;

  // MEMORY
  always @(posedge wl_en) begin
    checks++;
    if (a < 30 || a > 33) begin
      failures++;
      $display("FAIL word line on row %0d", a);
    end
    if (pulses < 4)
      first_rows[pulses] = a;
    pulses++;
    if (we)
      memory[a] = d;
  end

  always @(posedge sae) begin
    q = memory[a];
    if (a == STUCK_ROW)
      q[5] = 1'b0;
  end

  always @(hold)
    if (hold !== 4'b0000 && rst_n) begin
      failures++;
      $display("FAIL hold %b", hold);
    end

  // RUN
  initial begin
    for (int row = 0; row < 64; row++)
      memory[row] = 16'hFFFF;
    #7 rst_n = 1;
    #6 bist_start = 1;
    wait (bist_done);
    #20;

    checks++;
    if (first_rows[0] != 30 || first_rows[1] != 31 || first_rows[2] != 32 || first_rows[3] != 33) begin
      failures++;
      $display("FAIL first element on rows %0d %0d %0d %0d", first_rows[0], first_rows[1], first_rows[2], first_rows[3]);
    end
    for (int row = 0; row < 64; row++)
      if (row < 30 || row > 33) begin
        checks++;
        if (memory[row] !== 16'hFFFF) begin
          failures++;
          $display("FAIL row %0d changed", row);
        end
      end
    $display("word lines %0d bist_fail %b", pulses, bist_fail);
    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #100000;
    $display("FAIL no bist_done");
    $finish;
  end

endmodule
