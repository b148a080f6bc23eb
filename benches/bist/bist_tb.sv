// Self-checking testbench of the March C- controller around the tile model.
`timescale 1ns/1ps

module bist_tb;

  parameter int ROWS = 16;

  // The column's controller drives a[5:0] into four banks of the model, the tile's a[3:0] into one.
  localparam int ADDRESS_BITS = (ROWS > 16) ? 6 : 4;
  localparam int BANKS = (ROWS > 16) ? ROWS / 16 : 1;
  localparam int BACKGROUNDS = 5;
  localparam int OPERATIONS = 10 * ROWS * BACKGROUNDS;  // ten a word on each background
  localparam int CLOCK_BOUND = 4 * OPERATIONS + 40;  // start, idle cycle and margin
  localparam real GRID_NS = 5.0;

  // FAULT KINDS, as in faulty_tile
  localparam int NONE = 0, STUCK_AT = 1, TRANSITION = 2, COUPLING_SET = 3, COUPLING_INVERT = 4,
                 ADDRESS_ALIAS = 5, ADDRESS_BIT_STUCK = 6, SENSE_STUCK = 7,
                 SAE_LATE = 8, WL_LATE = 9, PRECHARGE_LATE = 10;

  logic        clk;
  logic        rst_n = 1'b0;
  logic        bist_start = 1'b0;
  wire         bist_done, bist_fail, bist_active;
  wire  [ADDRESS_BITS-1:0] a;
  wire  [15:0] d, q;
  wire         pre_n, wl_en, we, sae;
  wire  [BANKS-1:0] hold;

  int kind = NONE, row = 0, column = 0, value = 0, forced = 0, other_row = 0, other_column = 0;

  pixel_tile_bist #(.ROWS(ROWS), .ADDRESS_BITS(ADDRESS_BITS), .BANKS(BANKS)) dut (
    .clk, .rst_n, .bist_start, .bist_done, .bist_fail, .bist_active,
    .func_a('0), .func_d(16'd0), .func_pre_n(1'b1), .func_wl_en(1'b0), .func_we(1'b0),
    .func_sae(1'b0), .func_hold('1),
    .a, .d, .pre_n, .wl_en, .we, .sae, .hold, .q
  );

  faulty_tile #(.ADDRESS_BITS(ADDRESS_BITS), .BANKS(BANKS)) tile (
    .kind, .row, .column, .value, .forced, .other_row, .other_column,
    .a, .d, .q, .pre_n, .wl_en, .we, .sae, .hold
  );

  // Rising edges at multiples of 5 ns
  initial begin
    clk = 1'b1;
    forever #2.5 clk = !clk;
  end

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL %s at %0.3f ns", message, $realtime);
  endtask

  // REFERENCE MARCH C-
  // Element order (u up, d down, a either, run up) and operations, read here and not taken from the controller.
  string elements [6] = '{"a w0", "u r0 w1", "u r1 w0", "d r0 w1", "d r1 w0", "a r0"};

  // Backgrounds: solid, then four stripe widths, each inverted on odd rows
  logic [15:0] even_rows [BACKGROUNDS] = '{16'h0000, 16'h5555, 16'h3333, 16'h0F0F, 16'h00FF};
  logic [15:0] odd_rows [BACKGROUNDS] = '{16'h0000, 16'hAAAA, 16'hCCCC, 16'hF0F0, 16'hFF00};

  logic                    ref_write [OPERATIONS];
  logic [ADDRESS_BITS-1:0] ref_address [OPERATIONS];
  logic [15:0]             ref_data [OPERATIONS];

  function automatic logic [15:0] background_word(input int background, input int address);
    return (address % 2 == 0) ? even_rows[background] : odd_rows[background];
  endfunction

  initial begin
    int count, address;
    string text;
    count = 0;
    for (int background = 0; background < BACKGROUNDS; background++)
      foreach (elements[element]) begin
        text = elements[element];
        for (int word = 0; word < ROWS; word++) begin
          address = (text[0] == "d") ? ROWS - 1 - word : word;
          for (int position = 2; position + 1 < text.len(); position += 3) begin
            ref_write[count] = (text[position] == "w");
            ref_address[count] = address;
            ref_data[count] = background_word(background, address)
                            ^ {16{text[position + 1] == "1"}};
            count++;
          end
        end
      end
    if (count != OPERATIONS)
      fail($sformatf("reference holds %0d operations, not %0d", count, OPERATIONS));
  end

  // PIN MONITOR
  int  operation = 0;
  int  reads_seen = 0;
  int  unknown_reads = 0;
  real t_data = 0, t_pre_fall = -100, t_pre_rise = -100, t_wl_rise = -100, t_wl_fall = -100, t_sae_rise = -100;

  function automatic bit on_grid(input real t);
    real offset = t - GRID_NS * $floor(t / GRID_NS + 0.5);
    return offset < 1e-6 && offset > -1e-6;
  endfunction

  task automatic edge_check(input string pin);
    if (bist_active === 1'b1 && !on_grid($realtime))
      fail($sformatf("%s edge off the 5 ns grid", pin));
  endtask

  always @(a or d or we) begin
    t_data = $realtime;
    edge_check("a, d or we");
    if (bist_active === 1'b1 && wl_en !== 1'b0)
      fail("a, d or we moved while wl_en was high");
  end

  always @(pre_n) begin
    edge_check("pre_n");
    if (pre_n === 1'b0) t_pre_fall = $realtime;
    if (pre_n === 1'b1) t_pre_rise = $realtime;
  end

  always @(hold)
    if (bist_active === 1'b1 && hold !== '0)
      fail("hold raised while the test runs");

  always @(posedge bist_active) #0
    if (hold !== '0)
      fail("hold not low when the test starts");

  always @(posedge wl_en) begin
    edge_check("wl_en");
    t_wl_rise = $realtime;
    if (t_wl_rise - t_pre_fall != 10.0 || t_wl_rise - t_pre_rise != 5.0)
      fail("wl_en rise not 10 ns after the cycle start and 5 ns after the pre_n rise");
    if (t_data > t_pre_fall)
      fail("a, d or we changed after the cycle start");
    if (operation >= OPERATIONS)
      fail("operation beyond the end of March C-");
    else begin
      if (we !== ref_write[operation] || a !== ref_address[operation])
        fail($sformatf("operation %0d is %s at row %0d, reference %s at row %0d", operation,
                       we ? "write" : "read", a, ref_write[operation] ? "write" : "read", ref_address[operation]));
      else if (we && d !== ref_data[operation])
        fail($sformatf("operation %0d writes %h at row %0d, reference %h", operation, d, a, ref_data[operation]));
    end
    operation++;
  end

  always @(negedge wl_en)
    if (t_wl_rise >= 0) begin
      edge_check("wl_en");
      t_wl_fall = $realtime;
      if (t_wl_fall - t_wl_rise != 5.0)
        fail("wl_en pulse not 5 ns");
    end

  always @(posedge sae) begin
    edge_check("sae");
    t_sae_rise = $realtime;
    // Compared with the wl_en rise, since wl_en may fall after sae rises in the same time step
    if (bist_active === 1'b1 && (t_sae_rise - t_wl_rise != 5.0 || we !== 1'b0))
      fail("sae rise not 5 ns after the wl_en rise of a read");
  end

  // The controller samples q at the sae fall, 5 ns after the rise.
  always @(negedge sae)
    if (t_sae_rise >= 0) begin
      edge_check("sae");
      if ($realtime - t_sae_rise != 5.0)
        fail("sae pulse not 5 ns");
      reads_seen++;
      if ($isunknown(q))
        unknown_reads++;
    end

  // ONE RUN
  int injected = 0, caught = 0, timing_cases = 0, intra_word = 0, intra_word_caught = 0;

  task automatic run(input string name, input int fault_kind, input int fault_row, input int fault_column,
                     input int fault_value, input int fault_forced, input int fault_other_row,
                     input int fault_other_column);
    int clocks;
    int reads;
    bit clean, timing, within_word;

    // faults outside the rows tested are left out of a short run
    if (fault_row >= ROWS || fault_other_row >= ROWS || (fault_kind == ADDRESS_BIT_STUCK && (1 << fault_column) >= ROWS))
      return;
    {kind, row, column, value, forced, other_row, other_column} =
      {fault_kind, fault_row, fault_column, fault_value, fault_forced, fault_other_row, fault_other_column};
    clean = (fault_kind == NONE);
    timing = (fault_kind >= SAE_LATE);
    within_word = (fault_kind == COUPLING_SET || fault_kind == COUPLING_INVERT) && fault_row == fault_other_row;

    // reset, then a start pin edge between clock edges
    rst_n = 1'b0;
    bist_start = 1'b0;
    repeat (2) @(posedge clk);
    #1.1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #(0.7 + 0.3 * (injected % 7)) bist_start = 1'b1;

    operation = 0;
    reads_seen = 0;
    unknown_reads = 0;
    for (clocks = 0; clocks < CLOCK_BOUND && bist_done !== 1'b1; clocks++)
      @(posedge clk);
    #1 bist_start = 1'b0;
    reads = OPERATIONS / 2;

    if (bist_done !== 1'b1)
      fail($sformatf("%s: bist_done not raised within %0d clocks", name, CLOCK_BOUND));
    if (operation != OPERATIONS || reads_seen != reads)
      fail($sformatf("%s: %0d operations and %0d reads, March C- has %0d and %0d", name,
                     operation, reads_seen, OPERATIONS, reads));

    if (clean) begin
      if (bist_fail !== 1'b0)
        fail($sformatf("%s: bist_fail on a fault-free tile", name));
      if (unknown_reads != 0)
        fail($sformatf("%s: %0d unknown reads on a fault-free tile", name, unknown_reads));
      $display("%-34s done after %0d clocks, bist_fail %b", name, clocks, bist_fail);
      return;
    end

    if (timing) begin
      timing_cases++;
      if (unknown_reads == 0)
        fail($sformatf("%s: the model read no unknown word", name));
    end
    injected++;
    intra_word += within_word;
    if (bist_fail === 1'b1) begin
      caught++;
      intra_word_caught += within_word;
    end else
      fail($sformatf("%s: not flagged by bist_fail", name));
    $display("%-34s done after %0d clocks, bist_fail %b, %0d unknown reads", name, clocks, bist_fail, unknown_reads);
  endtask

  // CASES
  initial begin
    #1;

    run("fault-free", NONE, 0, 0, 0, 0, 0, 0);

    // stuck-at cells
    run("row 0 bit 0 stuck at 0", STUCK_AT, 0, 0, 0, 0, 0, 0);
    run("row 5 bit 7 stuck at 1", STUCK_AT, 5, 7, 1, 0, 0, 0);
    run("row 10 bit 3 stuck at 1", STUCK_AT, 10, 3, 1, 0, 0, 0);
    run("row 15 bit 15 stuck at 0", STUCK_AT, 15, 15, 0, 0, 0, 0);
    run("row 2 bit 9 stuck at 1", STUCK_AT, 2, 9, 1, 0, 0, 0);

    // transition faults
    run("row 3 bit 2 cannot rise", TRANSITION, 3, 2, 1, 0, 0, 0);
    run("row 12 bit 9 cannot fall", TRANSITION, 12, 9, 0, 0, 0, 0);
    run("row 1 bit 14 cannot fall", TRANSITION, 1, 14, 0, 0, 0, 0);

    // coupling faults, aggressor below and above the victim
    run("row 2.4 rise sets row 9.4 to 0", COUPLING_SET, 2, 4, 1, 0, 9, 4);
    run("row 2.4 rise sets row 9.5 to 1", COUPLING_SET, 2, 4, 1, 1, 9, 5);
    run("row 11.6 fall sets row 3.6 to 0", COUPLING_SET, 11, 6, 0, 0, 3, 6);
    run("row 11.6 fall sets row 3.1 to 1", COUPLING_SET, 11, 6, 0, 1, 3, 1);
    run("row 14.0 rise sets row 6.0 to 1", COUPLING_SET, 14, 0, 1, 1, 6, 0);
    run("row 1.8 fall sets row 13.8 to 0", COUPLING_SET, 1, 8, 0, 0, 13, 8);
    run("row 7.12 rise inverts row 8.12", COUPLING_INVERT, 7, 12, 1, 0, 8, 12);
    run("row 8.12 fall inverts row 7.12", COUPLING_INVERT, 8, 12, 0, 0, 7, 12);

    // Couplings within one word. A rise forcing 0, a fall forcing 1 or an inversion shows on any
    // background. A rise forcing 1 or a fall forcing 0 shows only in a background where the two bits
    // differ, and most pairs here differ in one striped background alone.
    run("row 7 bit 3 rise sets bit 9 to 0", COUPLING_SET, 7, 3, 1, 0, 7, 9);
    run("row 7 bit 3 rise sets bit 9 to 1", COUPLING_SET, 7, 3, 1, 1, 7, 9);
    run("row 3 bit 0 rise sets bit 1 to 1", COUPLING_SET, 3, 0, 1, 1, 3, 1);
    run("row 3 bit 13 fall sets bit 12 to 0", COUPLING_SET, 3, 13, 0, 0, 3, 12);
    run("row 12 bit 4 fall sets bit 6 to 0", COUPLING_SET, 12, 4, 0, 0, 12, 6);
    run("row 1 bit 9 rise sets bit 11 to 1", COUPLING_SET, 1, 9, 1, 1, 1, 11);
    run("row 2 bit 3 rise sets bit 7 to 1", COUPLING_SET, 2, 3, 1, 1, 2, 7);
    run("row 10 bit 14 fall sets bit 10 to 0", COUPLING_SET, 10, 14, 0, 0, 10, 10);
    run("row 9 bit 2 fall sets bit 10 to 0", COUPLING_SET, 9, 2, 0, 0, 9, 10);
    run("row 0 bit 5 rise sets bit 13 to 1", COUPLING_SET, 0, 5, 1, 1, 0, 13);
    run("row 14 bit 11 fall sets bit 3 to 1", COUPLING_SET, 14, 11, 0, 1, 14, 3);
    run("row 1 bit 6 rise inverts bit 14", COUPLING_INVERT, 1, 6, 1, 0, 1, 14);

    // address decoder faults
    run("address 6 selects row 9", ADDRESS_ALIAS, 6, 0, 0, 0, 9, 0);
    run("address 1 selects row 0", ADDRESS_ALIAS, 1, 0, 0, 0, 0, 0);
    run("address bit 3 stuck at 0", ADDRESS_BIT_STUCK, 0, 3, 0, 0, 0, 0);
    run("address bit 0 stuck at 1", ADDRESS_BIT_STUCK, 0, 0, 1, 0, 0, 0);
    run("address bit 2 stuck at 1", ADDRESS_BIT_STUCK, 0, 2, 1, 0, 0, 0);

    // sense amplifier output
    run("q bit 11 stuck at 1", SENSE_STUCK, 0, 11, 1, 0, 0, 0);

    // column only: banks 1 to 3, the bit-line cut between rows 31 and 32, bank address bits
    run("row 40 bit 1 stuck at 0", STUCK_AT, 40, 1, 0, 0, 0, 0);
    run("row 63 bit 15 stuck at 1", STUCK_AT, 63, 15, 1, 0, 0, 0);
    run("row 33 bit 4 cannot rise", TRANSITION, 33, 4, 1, 0, 0, 0);
    run("row 31.2 rise sets row 32.2 to 1", COUPLING_SET, 31, 2, 1, 1, 32, 2);
    run("row 48.7 fall sets row 15.7 to 0", COUPLING_SET, 48, 7, 0, 0, 15, 7);
    run("row 21 bit 5 rise sets bit 7 to 1", COUPLING_SET, 21, 5, 1, 1, 21, 7);
    run("row 47 bit 0 fall sets bit 8 to 0", COUPLING_SET, 47, 0, 0, 0, 47, 8);
    run("row 63 bit 9 rise sets bit 13 to 1", COUPLING_SET, 63, 9, 1, 1, 63, 13);
    run("row 32 bit 3 rise sets bit 9 to 1", COUPLING_SET, 32, 3, 1, 1, 32, 9);
    run("address 33 selects row 1", ADDRESS_ALIAS, 33, 0, 0, 0, 1, 0);
    run("address bit 4 stuck at 0", ADDRESS_BIT_STUCK, 0, 4, 0, 0, 0, 0);
    run("address bit 5 stuck at 1", ADDRESS_BIT_STUCK, 0, 5, 1, 0, 0, 0);

    // pin timing off the cycle table
    run("sae 2 ns late", SAE_LATE, 0, 0, 0, 0, 0, 0);
    run("wl_en 1 ns late", WL_LATE, 0, 0, 0, 0, 0, 0);
    run("pre_n 6 ns late", PRECHARGE_LATE, 0, 0, 0, 0, 0, 0);

    run("fault-free after the faults", NONE, 0, 0, 0, 0, 0, 0);

    $display("rows = %0d", ROWS);
    $display("faults_injected = %0d", injected);
    $display("faults_caught = %0d", caught);
    $display("timing_cases = %0d", timing_cases);
    $display("intra_word_cases = %0d", intra_word);
    $display("intra_word_caught = %0d", intra_word_caught);
    $display("failed_checks = %0d", failures);
    $finish;
  end

endmodule
