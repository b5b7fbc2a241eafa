// Wake-up and power-down sequencer of the SRAM macro, clocked by CLKAO on the always-on supply.
`timescale 1ns / 1ps

module sram_wake_seq #(
    parameter int HEADER_STEPS = 1,     // CLKAO periods from SLEEP low to the header on
    parameter int VGND_STEPS = 2,
    parameter int PCH_STEPS = 1,
    parameter int WL_STEPS = 1,
    parameter int READY_STEPS = 1,
    parameter int WL_OFF_STEPS = 1,     // CLKAO periods from SLEEP high to WL_EN and READY low
    parameter int PCH_OFF_STEPS = 1,
    parameter int VGND_OFF_STEPS = 1,
    parameter int HEADER_OFF_STEPS = 1
) (
    input  logic clkao,
    input  logic rst_n,
    input  logic sleep,
    output logic hdr_n,
    output logic vgnd_en,
    output logic pch_en,
    output logic wl_en,
    output logic ready
);

  // LEVELS, EACH ONE CONTROL MORE THAN THE LAST
  localparam logic [2:0] OFF = 3'd0;
  localparam logic [2:0] HEADER = 3'd1;
  localparam logic [2:0] VGND = 3'd2;
  localparam logic [2:0] PCH = 3'd3;
  localparam logic [2:0] WL = 3'd4;
  localparam logic [2:0] READY = 3'd5;

  localparam int COUNT_WIDTH = 8;

  // PARAMETER CHECK
  if (HEADER_STEPS < 1 || VGND_STEPS < 1 || PCH_STEPS < 1 || WL_STEPS < 1 || READY_STEPS < 1 ||
      WL_OFF_STEPS < 1 || PCH_OFF_STEPS < 1 || VGND_OFF_STEPS < 1 || HEADER_OFF_STEPS < 1 ||
      HEADER_STEPS > 255 || VGND_STEPS > 255 || PCH_STEPS > 255 || WL_STEPS > 255 || READY_STEPS > 255 ||
      WL_OFF_STEPS > 255 || PCH_OFF_STEPS > 255 || VGND_OFF_STEPS > 255 || HEADER_OFF_STEPS > 255) begin : g_bad_steps
    $error("sram_wake_seq: every step count must lie between 1 and 255");
  end

  logic [2:0] level, level_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic waking;                         // direction of the last CLKAO edge
  logic [COUNT_WIDTH-1:0] last_count;   // count value on the edge that takes the next step

  // STEP LENGTH
  always_comb begin
    case (level)
      OFF:     last_count = sleep ? '0 : COUNT_WIDTH'(HEADER_STEPS - 1);
      HEADER:  last_count = sleep ? COUNT_WIDTH'(HEADER_OFF_STEPS - 1) : COUNT_WIDTH'(VGND_STEPS - 1);
      VGND:    last_count = sleep ? COUNT_WIDTH'(VGND_OFF_STEPS - 1) : COUNT_WIDTH'(PCH_STEPS - 1);
      PCH:     last_count = sleep ? COUNT_WIDTH'(PCH_OFF_STEPS - 1) : COUNT_WIDTH'(WL_STEPS - 1);
      WL:      last_count = sleep ? COUNT_WIDTH'(WL_OFF_STEPS - 1) : COUNT_WIDTH'(READY_STEPS - 1);
      READY:   last_count = sleep ? COUNT_WIDTH'(WL_OFF_STEPS - 1) : '0;
      default: last_count = '0;
    endcase
  end

  // NEXT LEVEL
  // A reversed direction restarts the count, so every step after a change of SLEEP waits its full time.
  always_comb begin
    logic [COUNT_WIDTH-1:0] count_now;
    count_now = (waking == !sleep) ? count : '0;
    level_next = level;
    count_next = '0;
    if ((sleep && level != OFF) || (!sleep && level != READY)) begin
      if (count_now != last_count) begin
        count_next = count_now + 1'b1;
      end else begin
        case (level)
          OFF:     level_next = HEADER;
          HEADER:  level_next = sleep ? OFF : VGND;
          VGND:    level_next = sleep ? HEADER : PCH;
          PCH:     level_next = sleep ? VGND : WL;
          WL:      level_next = sleep ? PCH : READY;
          READY:   level_next = PCH;
          default: level_next = OFF;    // unused codes fall back to power-down
        endcase
      end
    end
  end

  // STATE AND OUTPUT FLOPS
  always_ff @(posedge clkao or negedge rst_n) begin
    if (!rst_n) begin
      level   <= OFF;
      count   <= '0;
      waking  <= 1'b0;
      hdr_n   <= 1'b1;
      vgnd_en <= 1'b0;
      pch_en  <= 1'b0;
      wl_en   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      level   <= level_next;
      count   <= count_next;
      waking  <= !sleep;
      hdr_n   <= level_next == OFF;
      vgnd_en <= level_next >= VGND;
      pch_en  <= level_next >= PCH;
      wl_en   <= level_next >= WL;
      ready   <= level_next == READY;
    end
  end

endmodule
