// Reset testbench of the wake-up sequencer: outputs known and in power-down from the moment RST_N falls.
`timescale 1ns / 1ps

module tb_reset;

  localparam logic [4:0] POWER_DOWN = 5'b10000;    // hdr_n, vgnd_en, pch_en, wl_en, ready
  localparam logic [4:0] AWAKE = 5'b01111;
  localparam int WAKE_EDGES = 6;

  logic clkao = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'bx;
  logic sleep = 1'bx;
  logic hdr_n, vgnd_en, pch_en, wl_en, ready;

  always #10 if (clock_on) clkao = !clkao;
  else clkao = 1'b0;

  sram_wake_seq dut (
      .clkao, .rst_n, .sleep, .hdr_n, .vgnd_en, .pch_en, .wl_en, .ready
  );

  wire [4:0] outputs = {hdr_n, vgnd_en, pch_en, wl_en, ready};

  int samples = 0;
  int unknown_outputs = 0;
  int wrong_outputs = 0;

  // One sample counts each unknown output bit, and a known but wrong word once
  task automatic sample(input string where, input logic [4:0] expected, input logic check_value);
    int unknown;
    samples++;
    unknown = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++) if ($isunknown(outputs[bit_index])) unknown++;
    unknown_outputs += unknown;
    if (unknown > 0) $display("UNKNOWN %0.1f ns %s: outputs %b", $realtime, where, outputs);
    else if (check_value && outputs !== expected) begin
      wrong_outputs++;
      $display("WRONG %0.1f ns %s: outputs %b, expected %b", $realtime, where, outputs, expected);
    end
  endtask

  task automatic sample_cycles(input int cycles, input string where, input logic [4:0] expected, input logic check_value);
    repeat (cycles) begin
      @(negedge clkao);
      sample(where, expected, check_value);
    end
  endtask

  initial begin
    // reset without a clock, SLEEP unknown
    #1 rst_n = 1'b0;
    #1 sample("reset before any CLKAO edge", POWER_DOWN, 1'b1);

    // reset held through CLKAO edges with SLEEP unknown
    #8 clock_on = 1'b1;
    sample_cycles(4, "reset with SLEEP unknown", POWER_DOWN, 1'b1);

    // release with SLEEP high
    @(posedge clkao);
    sleep <= 1'b1;
    @(posedge clkao);
    rst_n <= 1'b1;
    sample_cycles(4, "SLEEP high after reset", POWER_DOWN, 1'b1);

    // wake-up, every cycle known
    @(posedge clkao);
    sleep <= 1'b0;
    sample_cycles(WAKE_EDGES, "wake-up after reset", POWER_DOWN, 1'b0);
    sample_cycles(3, "awake after reset", AWAKE, 1'b1);

    // reset between CLKAO edges takes effect at once
    #3 rst_n = 1'b0;
    #1 sample("reset between edges while awake", POWER_DOWN, 1'b1);
    sample_cycles(2, "reset with SLEEP low", POWER_DOWN, 1'b1);

    // release with SLEEP low wakes at once
    @(posedge clkao);
    rst_n <= 1'b1;
    sample_cycles(WAKE_EDGES, "wake-up from the release of reset", POWER_DOWN, 1'b0);
    sample_cycles(2, "awake after the release of reset", AWAKE, 1'b1);

    // reset in the middle of a power-down
    @(posedge clkao);
    sleep <= 1'b1;
    repeat (2) @(posedge clkao);
    #5 rst_n = 1'b0;
    #1 sample("reset during the power-down", POWER_DOWN, 1'b1);
    sample_cycles(2, "reset with SLEEP high", POWER_DOWN, 1'b1);

    $display("RESET samples = %0d", samples);
    $display("RESET wrong_outputs = %0d", wrong_outputs);
    $display("RESET unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
