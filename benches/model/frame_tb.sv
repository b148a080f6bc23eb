// Hold edges and frame pair on the tile or column model, with the mean liquid-crystal voltage of every pixel.
`timescale 1ns/1ps

module frame_tb;

  parameter int BANKS = 1;

  // FITTED PARAMETERS
  parameter real VDD_V = 1.2;
  parameter real VITO_V = 2.4;
  parameter real T_FIRST_NS = 1.6;
  parameter real T_STAGE_NS = 0.12;
  parameter real TAU_EL_NS = 0.25;
  parameter real T_FIRST_FALL_NS = 1.6;
  parameter real T_STAGE_FALL_NS = 0.12;
  parameter real TAU_FALL_NS = 0.25;
  parameter real R_UP_KOHM = 20.0;
  parameter real R_DOWN_KOHM = 20.0;
  parameter real I_LEAK_HIGH_PA = 100.0;
  parameter real I_LEAK_LOW_PA = 100.0;
  parameter real T_SENSE_NS = 1.5;

  // FRAME TIMING
  localparam real CYCLE_NS = 20.0;
  localparam real DISPLAY_NS = 1.0e6;
  localparam real RAMP_NS = 100.0;
  localparam real RAMP_STEP_NS = 1.0;
  localparam real PLOT_STEP_NS = 10000.0;   // plot samples through a display

  localparam int ROWS = 16 * BANKS;
  localparam int PIXELS = 16 * ROWS;
  localparam int LAST_ROW = ROWS - 1;

  logic [3 + $clog2(BANKS):0] a = 0;
  logic [15:0] d = 0;
  logic [15:0] q;
  logic        pre_n = 1, wl_en = 0, we = 0, sae = 0;
  logic [BANKS-1:0] hold = '0;
  real         electrode [0:PIXELS-1];
  real         vcom_v = VITO_V;

  pixel_tile #(
    .BANKS(BANKS),
    .VDD_V(VDD_V), .T_FIRST_NS(T_FIRST_NS), .T_STAGE_NS(T_STAGE_NS), .TAU_EL_NS(TAU_EL_NS),
    .T_FIRST_FALL_NS(T_FIRST_FALL_NS), .T_STAGE_FALL_NS(T_STAGE_FALL_NS), .TAU_FALL_NS(TAU_FALL_NS),
    .R_UP_KOHM(R_UP_KOHM), .R_DOWN_KOHM(R_DOWN_KOHM),
    .I_LEAK_HIGH_PA(I_LEAK_HIGH_PA), .I_LEAK_LOW_PA(I_LEAK_LOW_PA), .T_SENSE_NS(T_SENSE_NS)
  ) dut (
    .a, .d, .q, .pre_n, .wl_en, .we, .sae, .hold, .electrode
  );

  int read_errors = 0;

  // Earliest new word on q after a sae rise, over the reads. q changes to 'x at the rise and then
  // to the word, so its last change within the cycle is the word's arrival.
  real t_sae_ns;
  real t_q_ns = 0.0;
  real sense_ns = 0.0;
  int  reads_timed = 0;

  always @(q)
    t_q_ns = $realtime;

  // CYCLES
  task automatic write_cycle(input int row, input logic [15:0] word);
    a = row; d = word; we = 1; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 wl_en = 0;
    #5 we = 0;
  endtask

  task automatic read_cycle(input int row, input logic [15:0] expected);
    real delay_ns;
    a = row; we = 0; pre_n = 0;
    #5 pre_n = 1;
    #5 wl_en = 1;
    #5 wl_en = 0; sae = 1;
    t_sae_ns = $realtime;
    #5 sae = 0;
    if (q !== expected) begin
      read_errors++;
      $display("read of row %0d gave %h, expected %h", row, q, expected);
    end else begin
      delay_ns = (t_q_ns > t_sae_ns) ? t_q_ns - t_sae_ns : 0.0;
      if (reads_timed == 0 || delay_ns < sense_ns)
        sense_ns = delay_ns;
      reads_timed++;
    end
  endtask

  function automatic logic [15:0] pattern(input int row, input bit inverse);
    for (int column = 0; column < 16; column++)
      pattern[column] = ((row + column) % 2 == 1) ^ inverse;
  endfunction

  // LAST-ROW CROSSINGS, 0.9 VDD ON THE RISE AND 0.1 VDD ON THE FALL
  bit  timing = 0;
  bit  falling = 0;
  real t_hold_ns;
  real t_cross_ns [0:15];

  // INTEGRALS OVER THE FRAME PAIR
  // The model holds each electrode sample until the next one, so each sample counts for its own
  // duration. VCOM moves in straight lines between its steps and is integrated by trapezoids.
  bit  integrating = 0;
  real area_v_ns [0:PIXELS-1];
  real t_last_ns [0:PIXELS-1];
  real v_last [0:PIXELS-1];
  real vcom_area_v_ns = 0.0;
  real vcom_t_last_ns;
  real vcom_last;
  integer plot;

  for (genvar k = 0; k < PIXELS; k++) begin : pixels
    always @(electrode[k]) begin
      if (integrating)
        area_v_ns[k] += v_last[k] * ($realtime - t_last_ns[k]);
      t_last_ns[k] = $realtime;
      v_last[k] = electrode[k];
    end

    if (k >= 16 * LAST_ROW) begin : last_row
      always @(electrode[k])
        if (timing && t_cross_ns[k - 16 * LAST_ROW] < 0.0
            && (falling ? electrode[k] <= 0.1 * VDD_V : electrode[k] >= 0.9 * VDD_V))
          t_cross_ns[k - 16 * LAST_ROW] = $realtime - t_hold_ns;
    end
  end

  always @(electrode[0] or vcom_v)
    if (integrating)
      $fdisplay(plot, "%.4f,%.6f,%.6f", $realtime, electrode[0], vcom_v);

  task automatic set_vcom(input real level);
    if (integrating) begin
      vcom_area_v_ns += 0.5 * (vcom_last + level) * ($realtime - vcom_t_last_ns);
      vcom_t_last_ns = $realtime;
      vcom_last = level;
    end
    vcom_v = level;
  endtask

  task automatic ramp_vcom(input real level);
    real start;
    int steps;
    start = vcom_v;
    steps = $rtoi(RAMP_NS / RAMP_STEP_NS);
    for (int step = 1; step <= steps; step++) begin
      #(RAMP_STEP_NS);
      set_vcom(start + (level - start) * step / steps);
    end
  endtask

  // Hold pins rise bank by bank as each bank is loaded, and fall together before VCOM moves.
  task automatic display;
    for (int sample = 0; sample < $rtoi(DISPLAY_NS / PLOT_STEP_NS); sample++) begin
      #(PLOT_STEP_NS);
      $fdisplay(plot, "%.4f,%.6f,%.6f", $realtime, electrode[0], vcom_v);
    end
    hold = 0;
  endtask

  task automatic subframe(input bit inverse, input real vcom_next);
    for (int bank = 0; bank < BANKS; bank++) begin
      for (int row = 16 * bank; row < 16 * bank + 16; row++)
        write_cycle(row, pattern(row, inverse));
      hold[bank] = 1'b1;
    end
    display();
    #(CYCLE_NS);
    read_cycle(0, pattern(0, inverse));
    read_cycle(LAST_ROW, pattern(LAST_ROW, inverse));
    ramp_vcom(vcom_next);
    #(CYCLE_NS);
  endtask

  // Last row's slowest electrode after every Hold pin moves to level, from the pin edge
  task automatic time_edge(input logic level, output real slowest_ns);
    for (int column = 0; column < 16; column++)
      t_cross_ns[column] = -1.0;
    falling = !level;
    timing = 1;
    t_hold_ns = $realtime;
    hold = {BANKS{level}};
    #(100.0);
    timing = 0;
    slowest_ns = 0.0;
    for (int column = 0; column < 16; column++) begin
      if (t_cross_ns[column] < 0.0)
        slowest_ns = 1.0e9;
      else if (t_cross_ns[column] > slowest_ns)
        slowest_ns = t_cross_ns[column];
    end
  endtask

  real t_start_ns, t_end_ns, mean_mv, rise_ns, fall_ns;

  initial begin
    plot = $fopen((BANKS == 1) ? "model_frame.csv" : "model_column_frame.csv", "w");
    $fdisplay(plot, "time_ns,electrode_0_0_v,vcom_v");
    #(CYCLE_NS);

    // HOLD EDGES, ALL ONES
    for (int row = 0; row < ROWS; row++)
      write_cycle(row, 16'hFFFF);
    time_edge(1'b1, rise_ns);
    time_edge(1'b0, fall_ns);
    $display("model hold_t90_ns %.6f", rise_ns);
    $display("model fall_t10_ns %.6f", fall_ns);

    // FRAME PAIR
    t_start_ns = $realtime;
    for (int k = 0; k < PIXELS; k++) begin
      area_v_ns[k] = 0.0;
      t_last_ns[k] = t_start_ns;
    end
    vcom_t_last_ns = t_start_ns;
    vcom_last = vcom_v;
    integrating = 1;

    subframe(1'b0, VDD_V - VITO_V);
    subframe(1'b1, VITO_V);

    t_end_ns = $realtime;
    set_vcom(vcom_v);
    integrating = 0;
    for (int k = 0; k < PIXELS; k++) begin
      area_v_ns[k] += v_last[k] * (t_end_ns - t_last_ns[k]);
      mean_mv = 1e3 * (area_v_ns[k] - vcom_area_v_ns) / (t_end_ns - t_start_ns);
      $display("model pixel %0d %0d mean_vlc_mv %.6f", k / 16, k % 16, mean_mv);
    end
    $display("model frame_ns %.3f", t_end_ns - t_start_ns);
    if (reads_timed > 0)
      $display("model sense_ns %.6f", sense_ns);
    $display("model read_errors %0d", read_errors);
    $fclose(plot);
    $finish;
  end

endmodule
