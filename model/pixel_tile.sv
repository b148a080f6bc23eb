// Real-number model of the 16 x 16 pixel-memory tile, or of the column of four 16-row banks.
`timescale 1ns/1ps

module pixel_tile #(
  parameter int BANKS = 1,               // 16-row banks, each with its own Hold chain and pin
  // Defaults: tt fit (1.2 V, 25 C) of `signoff sim signoff/tile.toml model --corner tt -j 1`,
  // every leaf drawn and extracted
  parameter real VDD_V = 1.2,            // core supply
  parameter real T_FIRST_NS = 0.239,     // hold pin 50 % to row 0 holdb 50 %, rising pin
  parameter real T_STAGE_NS = 0.193,     // each further row's holdb delay, rising pin
  parameter real TAU_EL_NS = 0.348,      // electrode time constant, rising
  parameter real T_FIRST_FALL_NS = 0.455,  // the same three for a falling pin
  parameter real T_STAGE_FALL_NS = 0.177,
  parameter real TAU_FALL_NS = 0.172,
  parameter real R_UP_KOHM = 23.2,       // driver resistance, electrode driven to VDD
  parameter real R_DOWN_KOHM = 2.89,     // driver resistance, electrode held at VSS
  parameter real I_LEAK_HIGH_PA = 10.6,  // leakage out of an electrode driven to VDD
  parameter real I_LEAK_LOW_PA = 6.2,    // leakage into an electrode held at VSS
  parameter real T_SENSE_NS = 1.336,     // sae pin 50 % to the slowest q 50 %, rounded up to 1 ps
  parameter real T_STEP_NS = 0.01        // electrode sample step while it moves
) (
  input  logic [3 + $clog2(BANKS):0] a,
  input  logic [15:0] d,
  output logic [15:0] q,
  input  logic        pre_n, wl_en, we, sae,
  input  logic [BANKS-1:0] hold,         // one pin a bank
  output real         electrode [0:256 * BANKS - 1]  // V, index 16 * row + column
);

  localparam int ROWS = 16 * BANKS;

  initial
    if (BANKS < 1 || (BANKS & (BANKS - 1)) != 0)
      $fatal(1, "pixel_tile: BANKS = %0d is not a power of two", BANKS);

  // CYCLE TABLE
  localparam real T_SAE_NS = 5.0;       // wl_en rise to sae rise
  localparam real T_SAE_TOL_NS = 0.25;

  // ELECTRODE LEVELS
  // The droop is the leakage current times the driver resistance (pA x kohm = nV).
  localparam real V_HIGH_V = VDD_V - 1e-9 * I_LEAK_HIGH_PA * R_UP_KOHM;
  localparam real V_LOW_V = 1e-9 * I_LEAK_LOW_PA * R_DOWN_KOHM;
  localparam real V_UNKNOWN_V = VDD_V / 2.0;
  localparam real SETTLE_TAUS = 12.0;   // exp(-12) of a swing is below a microvolt
  localparam real TAU_SLOWEST_NS = (TAU_EL_NS > TAU_FALL_NS) ? TAU_EL_NS : TAU_FALL_NS;

  logic [15:0] store [0:ROWS-1];

  initial begin
    for (int row = 0; row < ROWS; row++)
      store[row] = 'x;
    q = 'x;
  end

  // PIN TIMING DURING A WORD-LINE PULSE
  // Each pin keeps the time of its first move within the pulse. A move in the same time step as
  // a wl_en edge counts as outside the pulse, whatever order the two events run in.
  localparam real NEVER_NS = 1.0e18;

  logic [$bits(a)-1:0] row_open;     // row addressed at the wl_en rise
  logic       write_open;            // we at the wl_en rise
  logic [15:0] data_open;            // d at the wl_en rise
  real        t_wl_rise_ns = -1.0e9;
  real        t_address_moved_ns = NEVER_NS;
  real        t_we_moved_ns = NEVER_NS;
  real        t_data_moved_ns = NEVER_NS;
  real        t_precharge_ns = NEVER_NS;  // pre_n low during the pulse

  function automatic bit within_pulse(input real t_moved_ns);
    return t_moved_ns < $realtime;
  endfunction

  always @(posedge wl_en) begin
    row_open = a;
    write_open = we;
    data_open = d;
    t_wl_rise_ns = $realtime;
    t_address_moved_ns = NEVER_NS;
    t_we_moved_ns = NEVER_NS;
    t_data_moved_ns = NEVER_NS;
    t_precharge_ns = (pre_n === 1'b1) ? NEVER_NS : $realtime;
  end

  always @(a)
    if (wl_en === 1'b1 && $realtime > t_wl_rise_ns && t_address_moved_ns == NEVER_NS)
      t_address_moved_ns = $realtime;

  always @(we)
    if (wl_en === 1'b1 && $realtime > t_wl_rise_ns && t_we_moved_ns == NEVER_NS)
      t_we_moved_ns = $realtime;

  always @(d)
    if (wl_en === 1'b1 && $realtime > t_wl_rise_ns && t_data_moved_ns == NEVER_NS)
      t_data_moved_ns = $realtime;

  always @(pre_n)
    if (wl_en === 1'b1 && pre_n !== 1'b1 && t_precharge_ns == NEVER_NS)
      t_precharge_ns = $realtime;

  // WRITE
  // The cell has flipped before wl_en falls, so the row takes d as it was during the pulse. A write
  // whose pins moved leaves 'x in the row opened and in the one addressed at its end.
  always @(negedge wl_en) begin
    if (write_open === 1'b1 && !$isunknown(row_open) && !within_pulse(t_address_moved_ns)
        && !within_pulse(t_we_moved_ns) && !within_pulse(t_data_moved_ns) && !within_pulse(t_precharge_ns))
      store[row_open] = data_open;
    else if (write_open !== 1'b0 || within_pulse(t_we_moved_ns)) begin
      if ($isunknown(row_open) || $isunknown(a))
        for (int row = 0; row < ROWS; row++)
          store[row] = 'x;
      else begin
        store[row_open] = 'x;
        store[a] = 'x;
      end
    end
  end

  // READ
  logic [15:0] word_read;

  always @(posedge sae) begin
    if (write_open === 1'b0 && !within_pulse(t_address_moved_ns) && !within_pulse(t_we_moved_ns)
        && !within_pulse(t_precharge_ns)
        && $realtime - t_wl_rise_ns >= T_SAE_NS - T_SAE_TOL_NS
        && $realtime - t_wl_rise_ns <= T_SAE_NS + T_SAE_TOL_NS)
      word_read = store[row_open];
    else
      word_read = 'x;
    q <= 'x;
    q <= #(T_SENSE_NS) word_read;
  end

  // HOLD CHAINS AND ELECTRODES
  logic [16 * ROWS - 1:0] electrode_unknown;  // set while an electrode is driven from an unknown bit

  function automatic real level(input logic row_on, input logic bit_value);
    if (row_on === 1'b0)
      return V_LOW_V;
    if (row_on === 1'b1 && bit_value === 1'b1)
      return V_HIGH_V;
    if (row_on === 1'b1 && bit_value === 1'b0)
      return V_LOW_V;
    return V_UNKNOWN_V;
  endfunction

  for (genvar row = 0; row < ROWS; row++) begin : rows
    localparam int BANK = row / 16;
    localparam int STAGE = row % 16;
    localparam real T_RISE_NS = T_FIRST_NS + STAGE * T_STAGE_NS;
    localparam real T_FALL_NS = T_FIRST_FALL_NS + STAGE * T_STAGE_FALL_NS;

    logic        row_on;      // holdb low
    logic [15:0] word;
    real         v_from [0:15];
    real         v_to [0:15];
    real         tau_ns [0:15];
    real         t_edge;
    int          moves;

    assign word = store[row];

    initial begin
      row_on = 1'b0;
      t_edge = 0.0;
      moves = 0;
      for (int column = 0; column < 16; column++) begin
        v_from[column] = V_LOW_V;
        v_to[column] = V_LOW_V;
        tau_ns[column] = TAU_EL_NS;
        electrode[16 * row + column] = V_LOW_V;
        electrode_unknown[16 * row + column] = 1'b0;
      end
    end

    // Each bank's chain delays its own pin, with separate fits for the two edges. An unknown pin
    // takes the falling edge's delay. A fall never lands ahead of a rise still on its way, since
    // the fall's fit can be the faster one down the chain and a short pulse would leave the row on.
    real t_rise_due = 0.0;

    always @(hold[BANK])
      if (hold[BANK] === 1'b1) begin
        t_rise_due = $realtime + T_RISE_NS;
        row_on <= #(T_RISE_NS) 1'b1;
      end else if (t_rise_due - $realtime > T_FALL_NS)
        row_on <= #(t_rise_due - $realtime) hold[BANK];
      else
        row_on <= #(T_FALL_NS) hold[BANK];

    // Each electrode restarts its exponential from where it is now, with the time constant of its
    // direction. A row whose levels stay put schedules nothing.
    always @(row_on or word) begin
      bit moved;
      moved = 1'b0;
      for (int column = 0; column < 16; column++)
        if (level(row_on, word[column]) != v_to[column])
          moved = 1'b1;
      if (moved) begin
        for (int column = 0; column < 16; column++) begin
          v_from[column] = v_to[column] + (v_from[column] - v_to[column])
                                        * $exp(-($realtime - t_edge) / tau_ns[column]);
          v_to[column] = level(row_on, word[column]);
          tau_ns[column] = (v_to[column] < v_from[column]) ? TAU_FALL_NS : TAU_EL_NS;
          electrode_unknown[16 * row + column] = (v_to[column] == V_UNKNOWN_V);
        end
        t_edge = $realtime;
        moves = moves + 1;
        if (|electrode_unknown[16 * row +: 16])
          $display("pixel_tile: row %0d electrodes driven from unknown bits at %0.3f ns", row, $realtime);
      end
    end

    // Electrodes are sampled every T_STEP_NS while they move and then rest at their level.
    initial forever begin
      @(moves);
      while ($realtime - t_edge < SETTLE_TAUS * TAU_SLOWEST_NS) begin
        for (int column = 0; column < 16; column++)
          electrode[16 * row + column] = v_to[column]
            + (v_from[column] - v_to[column]) * $exp(-($realtime - t_edge) / tau_ns[column]);
        #(T_STEP_NS);
      end
      for (int column = 0; column < 16; column++)
        electrode[16 * row + column] = v_to[column];
    end
  end

endmodule
