// Reference of the sequencer's step counts, compared with the design between CLKAO edges.
`timescale 1ns / 1ps

module wake_seq_reference #(
    parameter string NAME = "sequencer",
    parameter int HEADER_STEPS = 1,
    parameter int VGND_STEPS = 2,
    parameter int PCH_STEPS = 1,
    parameter int WL_STEPS = 1,
    parameter int READY_STEPS = 1,
    parameter int WL_OFF_STEPS = 1,
    parameter int PCH_OFF_STEPS = 1,
    parameter int VGND_OFF_STEPS = 1,
    parameter int HEADER_OFF_STEPS = 1
) (
    input logic clkao,
    input logic rst_n,
    input logic sleep,
    input logic hdr_n,
    input logic vgnd_en,
    input logic pch_en,
    input logic wl_en,
    input logic ready
);

  localparam int DEPTH = 256;

  int failures = 0;
  int checks = 0;

  // Expected level: 0 all off, then header, VGND_EN, PCH_EN, WL_EN and READY on in turn
  int level = 0;
  int edges = 0;
  logic seen_sleep[DEPTH];
  int seen_level[DEPTH];
  logic [4:0] last_outputs = 5'b10000;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL %0.1f ns %s: %s", $realtime, NAME, what);
  endtask

  function automatic int steps_from(input int from, input logic asleep);
    if (asleep) begin
      case (from)
        1: return HEADER_OFF_STEPS;
        2: return VGND_OFF_STEPS;
        3: return PCH_OFF_STEPS;
        default: return WL_OFF_STEPS;
      endcase
    end
    case (from)
      0: return HEADER_STEPS;
      1: return VGND_STEPS;
      2: return PCH_STEPS;
      3: return WL_STEPS;
      default: return READY_STEPS;
    endcase
  endfunction

  // True when each of the last n edges saw SLEEP at this value and the design at this level
  function automatic logic held(input int n, input logic asleep);
    if (n > edges) return 1'b0;
    for (int back = 1; back <= n; back++) begin
      if (seen_sleep[(edges - back) % DEPTH] !== asleep || seen_level[(edges - back) % DEPTH] != level)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic logic [4:0] outputs_at(input int at);
    return {at == 0, at >= 2, at >= 3, at >= 4, at == 5};
  endfunction

  // NEXT LEVEL
  always @(posedge clkao or negedge rst_n) begin
    if (!rst_n) begin
      level = 0;
      edges = 0;
    end else begin
      seen_sleep[edges % DEPTH] = sleep;
      seen_level[edges % DEPTH] = level;
      edges++;
      if (sleep === 1'b0 && level < 5 && held(steps_from(level, 1'b0), 1'b0)) level = level + 1;
      else if (sleep === 1'b1 && level > 0 && held(steps_from(level, 1'b1), 1'b1)) level = level >= 4 ? 3 : level - 1;
    end
  end

  // COMPARISON
  always @(negedge clkao) begin
    logic [4:0] outputs, changed;
    outputs = {hdr_n, vgnd_en, pch_en, wl_en, ready};
    checks++;
    if (outputs !== outputs_at(level))
      fail($sformatf("outputs %b, expected %b at level %0d", outputs, outputs_at(level), level));

    // one control a step, except READY and WL_EN falling together
    changed = outputs ^ last_outputs;
    if (rst_n === 1'b1 && $countones(changed) > 1 && !(changed == 5'b00011 && outputs[1:0] == 2'b00))
      fail($sformatf("outputs went from %b to %b in one step", last_outputs, outputs));
    last_outputs = outputs;
  end

endmodule
