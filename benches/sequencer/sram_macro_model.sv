// Behavioural model of the macro's power states and of the chip's VDDA, as seen by the sequencer.
`timescale 1ns / 1ps

module sram_macro_model #(
    parameter string NAME = "macro",
    parameter real VDDA_RAMP_NS = 20.0,     // 0.45 V to VDD from the fall of SLEEP
    parameter real VDDP_SETTLE_NS = 40.0,   // VDDP within 10 mV of VDD after the header turns on
    parameter real VGND_SETTLE_NS = 15.0,
    parameter real PRECHARGE_NS = 15.0,
    parameter real ROW_SELECT_NS = 20.0,    // row select at VDDAO before READY
    parameter real POWER_DOWN_NS = 80.0     // SLEEP high this long before the chip lowers VDDA
) (
    input logic clkao,
    input logic clk,
    input logic sleep,
    input logic hdr_n,
    input logic vgnd_en,
    input logic pch_en,
    input logic wl_en,
    input logic ready
);

  localparam real NEVER = 1.0e30;
  localparam real SLACK = 1.0e-3;

  int failures = 0;
  int flags = 0;
  int checks = 0;

  // CHIP SUPPLY
  logic vdda_low = 1'b1;                    // the chip starts in power-down
  real vdda_up_at = NEVER;
  real sleep_rose_at = 0.0;

  // CONTROL EDGES
  real header_on_at = NEVER;
  real vgnd_on_at = NEVER;
  real pch_on_at = NEVER;
  real wl_on_at = NEVER;
  real ready_on_at = NEVER;
  logic [4:0] last_controls = 5'b10000;     // hdr_n, vgnd_en, pch_en, wl_en, ready

  // PORT RULE
  logic clk_locked = 1'b0;                  // from the rise of SLEEP until READY rises again
  logic ready_fell = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL %0.1f ns %s: %s", $realtime, NAME, what);
  endtask

  task automatic flag(input string what);
    flags++;
    $display("FLAG %0.1f ns %s: %s", $realtime, NAME, what);
  endtask

  always @(negedge hdr_n) header_on_at = $realtime;
  always @(posedge vgnd_en) vgnd_on_at = $realtime;
  always @(posedge pch_en) pch_on_at = $realtime;
  always @(posedge wl_en) wl_on_at = $realtime;
  always @(posedge ready) ready_on_at = $realtime;

  // VDDA ramps up at the fall of SLEEP, and the chip lowers it after a full power-down time
  always @(negedge sleep) begin
    if (vdda_low) vdda_up_at = $realtime + VDDA_RAMP_NS;
    vdda_low = 1'b0;
  end

  always @(posedge sleep) begin
    sleep_rose_at = $realtime;
    if (clk === 1'b1) flag("SLEEP raised while CLK is high");
    clk_locked = 1'b1;
    ready_fell = 1'b0;
  end

  always @(posedge ready) clk_locked = 1'b0;
  always @(negedge ready) ready_fell = 1'b1;

  always @(posedge clk) begin
    if (clk_locked) flag("CLK rose between the rise of SLEEP and READY rising again");
    else if (ready !== 1'b1) flag("CLK rose while READY is low");
  end

  // POWER STATES, CHECKED BETWEEN CLKAO EDGES
  always @(negedge clkao) begin
    logic [4:0] controls;
    logic header_on;
    controls = {hdr_n, vgnd_en, pch_en, wl_en, ready};
    header_on = hdr_n === 1'b0;
    checks++;

    if (sleep === 1'b1 && !vdda_low && $realtime - sleep_rose_at >= POWER_DOWN_NS) begin
      vdda_low = 1'b1;
      vdda_up_at = NEVER;
    end

    // A SLEEP pulse shorter than the count to READY low leaves the macro active, so CLK is free again.
    if (clk_locked && !ready_fell && sleep === 1'b0 && ready === 1'b1) clk_locked = 1'b0;

    if ($isunknown(controls)) fail($sformatf("unknown control %b", controls));

    // standing rules
    if (vdda_low && controls !== 5'b10000) fail($sformatf("VDDA lowered with controls %b", controls));
    if (vgnd_en && !header_on) fail("VGND_EN high with the header off");
    if (pch_en && !vgnd_en) fail("PCH_EN high with VGND_EN low");
    if (wl_en && !(header_on && vgnd_en && pch_en)) fail("WL_EN high while a control below it is off");
    if (ready && !(header_on && vgnd_en && pch_en && wl_en)) fail("READY high while a control is off");

    // rising controls wait for what the analog side needs
    if (header_on && last_controls[4] && header_on_at < vdda_up_at - SLACK)
      fail($sformatf("header on %0.1f ns before VDDA reached VDD", vdda_up_at - header_on_at));
    if (vgnd_en && !last_controls[3] && vgnd_on_at - header_on_at < VDDP_SETTLE_NS - SLACK)
      fail($sformatf("VGND_EN %0.1f ns after the header, VDDP not settled", vgnd_on_at - header_on_at));
    if (pch_en && !last_controls[2] && pch_on_at - vgnd_on_at < VGND_SETTLE_NS - SLACK)
      fail($sformatf("PCH_EN %0.1f ns after VGND_EN, VGND not low", pch_on_at - vgnd_on_at));
    if (wl_en && !last_controls[1] && wl_on_at - pch_on_at < PRECHARGE_NS - SLACK)
      fail($sformatf("WL_EN %0.1f ns after PCH_EN, bitlines not precharged", wl_on_at - pch_on_at));
    if (ready && !last_controls[0] && ready_on_at - wl_on_at < ROW_SELECT_NS - SLACK)
      fail($sformatf("READY %0.1f ns after WL_EN, row select not settled", ready_on_at - wl_on_at));

    // falling controls go in the reverse order
    if (!wl_en && last_controls[1] && ready) fail("WL_EN fell before READY");
    if (!pch_en && last_controls[2] && wl_en) fail("PCH_EN fell before WL_EN");
    if (!vgnd_en && last_controls[3] && pch_en) fail("VGND_EN fell before PCH_EN");
    if (!header_on && !last_controls[4] && vgnd_en) fail("header off before VGND_EN fell");

    last_controls = controls;
  end

endmodule
