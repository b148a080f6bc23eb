// March C- self-test controller for the pixel tile and the 64-row column, four clocks a memory cycle.
`timescale 1ns/1ps

module march_c_bist #(
  parameter int ROWS = 16,
  parameter int ADDRESS_BITS = 4    // 4 on the tile, 6 on the column
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    bist_start,   // asynchronous tester pin
  input  logic [15:0]             q,
  output logic [ADDRESS_BITS-1:0] a,
  output logic [15:0]             d,
  output logic                    pre_n,
  output logic                    wl_en,
  output logic                    we,
  output logic                    sae,
  output logic                    active,       // selects the test pins at the multiplexer
  output logic                    bist_done,
  output logic                    bist_fail
);

  localparam logic [ADDRESS_BITS-1:0] FIRST_ROW = '0;
  localparam logic [ADDRESS_BITS-1:0] LAST_ROW = ADDRESS_BITS'(ROWS - 1);
  localparam logic [2:0] LAST_ELEMENT = 3'd5;
  localparam logic [2:0] LAST_BACKGROUND = 3'd4;

  initial
    if (ROWS < 2 || ROWS > (1 << ADDRESS_BITS))
      $fatal(1, "march_c_bist: %0d rows do not fit %0d address bits", ROWS, ADDRESS_BITS);

  // START SYNCHRONISER
  logic start_meta, start_sync, start_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      // Reset high, so a pin held high through reset starts nothing
      start_meta <= 1'b1;
      start_sync <= 1'b1;
      start_seen <= 1'b1;
    end else begin
      start_meta <= bist_start;
      start_sync <= start_meta;
      start_seen <= start_sync;
    end

  wire start = start_sync && !start_seen;

  // ADDRESS ORDER
  // Elements 3 and 4 run down, every other element runs up.
  function automatic logic runs_down(input logic [2:0] index);
    return (index == 3'd3) || (index == 3'd4);
  endfunction

  // DATA BACKGROUNDS
  // Every pair of bits in a word differs in one of the striped backgrounds, which finds couplings
  // inside a word. Odd rows take the inverse, so background 1 is the frame's checkerboard.
  function automatic logic [15:0] background_word(input logic [2:0] index, input logic odd_row);
    logic [15:0] stripes;
    case (index)
      3'd1:    stripes = 16'h5555;
      3'd2:    stripes = 16'h3333;
      3'd3:    stripes = 16'h0F0F;
      3'd4:    stripes = 16'h00FF;
      default: return 16'h0000;
    endcase
    return stripes ^ {16{odd_row}};
  endfunction

  // MARCH POINTER
  logic [2:0]              background;   // 0 solid, 1 to 4 striped
  logic [2:0]              element;
  logic                    step;         // operation within the element
  logic [ADDRESS_BITS-1:0] address;
  logic                    pointer_valid;

  wire descending = runs_down(element);
  wire two_steps  = (element != 3'd0) && (element != LAST_ELEMENT);
  wire last_step  = two_steps ? step : 1'b1;
  wire last_word  = descending ? (address == FIRST_ROW) : (address == LAST_ROW);

  // Operation at the pointer, where value 1 is the inverted background
  wire is_write = (element == 3'd0) || step;
  wire value = step ? (element == 3'd1) || (element == 3'd3)
                    : (element == 3'd2) || (element == 3'd4);
  wire [15:0] word = background_word(background, address[0]) ^ {16{value}};

  // CYCLE TIMING
  logic [1:0] phase;
  logic       in_cycle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active        <= 1'b0;
      phase         <= 2'd0;
      in_cycle      <= 1'b0;
      background    <= 3'd0;
      element       <= 3'd0;
      step          <= 1'b0;
      address       <= FIRST_ROW;
      pointer_valid <= 1'b0;
      a             <= FIRST_ROW;
      d             <= 16'd0;
      we            <= 1'b0;
      pre_n         <= 1'b1;
      wl_en         <= 1'b0;
      sae           <= 1'b0;
      bist_done     <= 1'b0;
      bist_fail     <= 1'b0;
    end else if (!active) begin
      if (start) begin
        // One idle cycle with the pins at rest before the first operation
        active        <= 1'b1;
        phase         <= 2'd0;
        in_cycle      <= 1'b0;
        background    <= 3'd0;
        element       <= 3'd0;
        step          <= 1'b0;
        address       <= FIRST_ROW;
        pointer_valid <= 1'b1;
        bist_done     <= 1'b0;
        bist_fail     <= 1'b0;
      end
    end else begin
      phase <= phase + 2'd1;

      case (phase)
        2'd0: pre_n <= 1'b1;
        2'd1: wl_en <= in_cycle;
        2'd2: begin
          wl_en <= 1'b0;
          sae   <= in_cycle && !we;
        end
        default: begin
          sae <= 1'b0;

          // q is sampled 5 ns after the sae rise. An unknown q takes the else branch, so it fails.
          if (sae) begin
            if (q == d)
              bist_fail <= bist_fail;
            else
              bist_fail <= 1'b1;
          end

          if (pointer_valid) begin
            in_cycle <= 1'b1;
            a        <= address;
            d        <= word;
            we       <= is_write;
            pre_n    <= 1'b0;

            // advance the pointer
            if (!last_step) begin
              step <= 1'b1;
            end else if (!last_word) begin
              step    <= 1'b0;
              address <= descending ? address - 1'b1 : address + 1'b1;
            end else if (element != LAST_ELEMENT) begin
              step    <= 1'b0;
              element <= element + 3'd1;
              address <= runs_down(element + 3'd1) ? LAST_ROW : FIRST_ROW;
            end else if (background != LAST_BACKGROUND) begin
              step       <= 1'b0;
              element    <= 3'd0;
              address    <= FIRST_ROW;
              background <= background + 3'd1;
            end else begin
              pointer_valid <= 1'b0;
            end
          end else begin
            in_cycle  <= 1'b0;
            active    <= 1'b0;
            a         <= FIRST_ROW;
            d         <= 16'd0;
            we        <= 1'b0;
            bist_done <= 1'b1;
          end
        end
      endcase
    end

endmodule
