// Reset test of the self-test logic: counts unknown outputs of the top after reset.
`timescale 1ns/1ps

module reset_tb;

  parameter int ROWS = 16;

  localparam int ADDRESS_BITS = (ROWS > 16) ? 6 : 4;
  localparam int BANKS = (ROWS > 16) ? ROWS / 16 : 1;
  localparam int CLOCKS_AFTER_RESET = 40;
  localparam int CLOCKS_OF_TEST = 100;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        bist_start;
  logic [ADDRESS_BITS-1:0] func_a;
  logic [15:0] func_d;
  logic        func_pre_n, func_wl_en, func_we, func_sae;
  logic [BANKS-1:0] func_hold;
  logic [15:0] q;

  wire         bist_done, bist_fail, bist_active;
  wire  [ADDRESS_BITS-1:0] a;
  wire  [15:0] d;
  wire         pre_n, wl_en, we, sae;
  wire  [BANKS-1:0] hold;

  pixel_tile_bist #(.ROWS(ROWS), .ADDRESS_BITS(ADDRESS_BITS), .BANKS(BANKS)) dut (.*);

  always #2.5 clk = !clk;

  int unknown_outputs = 0;
  int value_errors = 0;
  int checks = 0;

  // OUTPUT CHECKS
  // The controller's own pins are included, since the multiplexer hides them until a test starts
  task automatic check_outputs(input string when);
    logic [2 * ADDRESS_BITS + BANKS + 42:0] outputs;
    outputs = {bist_done, bist_fail, bist_active, a, d, pre_n, wl_en, we, sae, hold,
               dut.test_a, dut.test_d, dut.test_pre_n, dut.test_wl_en, dut.test_we, dut.test_sae};
    checks++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s at %0t", bit_index, when, $time);
      end
  endtask

  task automatic check_rest(input string when);
    if (bist_done !== 1'b0 || bist_fail !== 1'b0 || bist_active !== 1'b0) begin
      value_errors++;
      $display("tester pins not at rest %s at %0t", when, $time);
    end
    if ({a, d, pre_n, wl_en, we, sae, hold} !== {func_a, func_d, func_pre_n, func_wl_en, func_we, func_sae, func_hold}) begin
      value_errors++;
      $display("tile pins not on the functional inputs %s at %0t", when, $time);
    end
  endtask

  task automatic reset_and_watch(input string name, input logic start_level);
    bist_start = start_level;
    rst_n = 1'b0;
    #1.3;
    check_outputs({name, ", in reset"});
    check_rest({name, ", in reset"});
    repeat (3) @(posedge clk);
    #1.3 rst_n = 1'b1;
    for (int clock = 0; clock < CLOCKS_AFTER_RESET; clock++) begin
      @(posedge clk);
      #0.5;
      check_outputs({name, ", after reset"});
      check_rest({name, ", after reset"});
      func_d = func_d ^ 16'hFFFF;
      func_hold = ~func_hold;
    end

    // first cycles of a test started after the reset
    #1.7 bist_start = 1'b0;
    repeat (4) @(posedge clk);
    #2.2 bist_start = 1'b1;
    for (int clock = 0; clock < CLOCKS_OF_TEST; clock++) begin
      @(posedge clk);
      #0.5 check_outputs({name, ", test after reset"});
    end
    if (bist_active !== 1'b1 || hold !== '0) begin
      value_errors++;
      $display("no test running after %s", name);
    end
  endtask

  initial begin
    func_a = 5;
    func_d = 16'h3C5A;
    func_pre_n = 1'b1;
    func_wl_en = 1'b0;
    func_we = 1'b0;
    func_sae = 1'b0;
    func_hold = '1;
    q = 16'h0000;

    // FLIP-FLOPS FROM UNKNOWN
    reset_and_watch("from power-up, start pin low", 1'b0);

    // RESET IN THE MIDDLE OF A TEST
    #0.7;
    reset_and_watch("during a test, start pin high", 1'b1);

    $display("checks = %0d", checks);
    $display("reset_value_errors = %0d", value_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
