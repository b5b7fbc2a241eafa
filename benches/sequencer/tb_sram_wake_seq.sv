// Self-checking testbench of the wake-up sequencer, with the chip's user driving SLEEP and CLK.
`timescale 1ns / 1ps

module tb_sram_wake_seq;

  localparam real CLKAO_HALF_NS = 10.0;
  localparam real CLK_HIGH_NS = 40.0;
  localparam real CLK_LOW_NS = 60.0;
  localparam real SLACK = 1.0e-3;
  localparam int TIMEOUT_EDGES = 100;
  localparam int SEED = 20250;

  // Longer counts, so that the parameters are checked as well as the defaults
  localparam int LONG_HEADER = 2, LONG_VGND = 3, LONG_PCH = 2, LONG_WL = 1, LONG_READY = 3;
  localparam int LONG_WL_OFF = 2, LONG_PCH_OFF = 3, LONG_VGND_OFF = 1, LONG_HEADER_OFF = 2;
  localparam real LONG_POWER_DOWN_NS = 20.0 * (LONG_WL_OFF + LONG_PCH_OFF + LONG_VGND_OFF + LONG_HEADER_OFF);

  logic clkao = 1'b0;
  logic rst_n = 1'b0;
  logic sleep = 1'b1;
  logic clk = 1'b0;

  always #(CLKAO_HALF_NS) clkao = !clkao;

  // DEFAULT COUNTS
  logic hdr_n, vgnd_en, pch_en, wl_en, ready;

  sram_wake_seq dut (
      .clkao, .rst_n, .sleep, .hdr_n, .vgnd_en, .pch_en, .wl_en, .ready
  );

  wake_seq_reference #(.NAME("default counts")) reference (
      .clkao, .rst_n, .sleep, .hdr_n, .vgnd_en, .pch_en, .wl_en, .ready
  );

  sram_macro_model #(.NAME("default counts")) macro (
      .clkao, .clk, .sleep, .hdr_n, .vgnd_en, .pch_en, .wl_en, .ready
  );

  // LONGER COUNTS
  logic long_hdr_n, long_vgnd_en, long_pch_en, long_wl_en, long_ready;

  sram_wake_seq #(
      .HEADER_STEPS(LONG_HEADER), .VGND_STEPS(LONG_VGND), .PCH_STEPS(LONG_PCH), .WL_STEPS(LONG_WL),
      .READY_STEPS(LONG_READY), .WL_OFF_STEPS(LONG_WL_OFF), .PCH_OFF_STEPS(LONG_PCH_OFF),
      .VGND_OFF_STEPS(LONG_VGND_OFF), .HEADER_OFF_STEPS(LONG_HEADER_OFF)
  ) dut_long (
      .clkao, .rst_n, .sleep, .hdr_n(long_hdr_n), .vgnd_en(long_vgnd_en), .pch_en(long_pch_en),
      .wl_en(long_wl_en), .ready(long_ready)
  );

  wake_seq_reference #(
      .NAME("longer counts"), .HEADER_STEPS(LONG_HEADER), .VGND_STEPS(LONG_VGND), .PCH_STEPS(LONG_PCH),
      .WL_STEPS(LONG_WL), .READY_STEPS(LONG_READY), .WL_OFF_STEPS(LONG_WL_OFF), .PCH_OFF_STEPS(LONG_PCH_OFF),
      .VGND_OFF_STEPS(LONG_VGND_OFF), .HEADER_OFF_STEPS(LONG_HEADER_OFF)
  ) reference_long (
      .clkao, .rst_n, .sleep, .hdr_n(long_hdr_n), .vgnd_en(long_vgnd_en), .pch_en(long_pch_en),
      .wl_en(long_wl_en), .ready(long_ready)
  );

  sram_macro_model #(.NAME("longer counts"), .POWER_DOWN_NS(LONG_POWER_DOWN_NS)) macro_long (
      .clkao, .clk, .sleep, .hdr_n(long_hdr_n), .vgnd_en(long_vgnd_en), .pch_en(long_pch_en),
      .wl_en(long_wl_en), .ready(long_ready)
  );

  wire all_ready = ready === 1'b1 && long_ready === 1'b1;
  wire all_off = hdr_n === 1'b1 && long_hdr_n === 1'b1;

  int failures = 0;
  int expected_flags = 0;
  int seed = SEED;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL %0.1f ns bench: %s", $realtime, what);
  endtask

  // EDGE TIMES OF THE DEFAULT SEQUENCER
  real header_on_at, header_off_at, vgnd_on_at, vgnd_off_at, pch_on_at, pch_off_at;
  real wl_on_at, wl_off_at, ready_on_at, ready_off_at;

  always @(negedge hdr_n) header_on_at = $realtime;
  always @(posedge hdr_n) header_off_at = $realtime;
  always @(posedge vgnd_en) vgnd_on_at = $realtime;
  always @(negedge vgnd_en) vgnd_off_at = $realtime;
  always @(posedge pch_en) pch_on_at = $realtime;
  always @(negedge pch_en) pch_off_at = $realtime;
  always @(posedge wl_en) wl_on_at = $realtime;
  always @(negedge wl_en) wl_off_at = $realtime;
  always @(posedge ready) ready_on_at = $realtime;
  always @(negedge ready) ready_off_at = $realtime;

  task automatic check_time(input string event_name, input real measured, input real expected);
    if (measured < expected - SLACK || measured > expected + SLACK)
      fail($sformatf("%s at %0.3f ns, expected %0.1f ns", event_name, measured, expected));
  endtask

  // USER ACTIONS
  // SLEEP changes just after a CLKAO edge, so the design sees the new value on exactly n edges
  task automatic hold_sleep(input logic value, input int n);
    @(posedge clkao);
    sleep <= value;
    repeat (n - 1) @(posedge clkao);
  endtask

  // Outputs are sampled 1 ns after each edge, once the design's flops have switched
  task automatic wake_up(input string where);
    int count = 0;
    @(posedge clkao);
    sleep <= 1'b0;
    #1;
    while (!all_ready && count < TIMEOUT_EDGES) begin
      @(posedge clkao);
      #1;
      count++;
    end
    if (!all_ready) fail({"READY did not rise ", where});
  endtask

  // Power-down is complete once every header is off, and the chip then lowers VDDA
  task automatic power_down(input string where);
    int count = 0;
    @(posedge clkao);
    sleep <= 1'b1;
    #1;
    while (!all_off && count < TIMEOUT_EDGES) begin
      @(posedge clkao);
      #1;
      count++;
    end
    if (!all_off) fail({"power-down did not finish ", where});
    repeat (4) @(posedge clkao);
  endtask

  task automatic access(input int cycles);
    repeat (cycles) begin
      #(CLK_LOW_NS / 2);
      clk = 1'b1;
      #(CLK_HIGH_NS);
      clk = 1'b0;
      #(CLK_LOW_NS / 2);
    end
  endtask

  function automatic int flags_now();
    return macro.flags + macro_long.flags;
  endfunction

  task automatic expect_flags(input int flags_before, input int count, input string what);
    expected_flags += count;
    if (flags_now() - flags_before != count)
      fail($sformatf("%s gave %0d flags, expected %0d", what, flags_now() - flags_before, count));
  endtask

  // STIMULUS
  real sleep_fell_at, sleep_rose_at;
  int flags_before;

  initial begin
    // reset with SLEEP high
    repeat (3) @(posedge clkao);
    rst_n <= 1'b1;
    repeat (5) @(posedge clkao);
    if (!all_off || vgnd_en || long_vgnd_en) fail("outputs left power-down after reset with SLEEP high");

    // nominal wake-up
    @(posedge clkao);
    sleep <= 1'b0;
    sleep_fell_at = $realtime;
    wake_up("in the nominal wake-up");
    check_time("header on", header_on_at - sleep_fell_at, 20.0);
    check_time("VGND_EN", vgnd_on_at - sleep_fell_at, 60.0);
    check_time("PCH_EN", pch_on_at - sleep_fell_at, 80.0);
    check_time("WL_EN", wl_on_at - sleep_fell_at, 100.0);
    check_time("READY", ready_on_at - sleep_fell_at, 120.0);
    access(3);

    // nominal power-down
    @(posedge clkao);
    sleep <= 1'b1;
    sleep_rose_at = $realtime;
    power_down("in the nominal power-down");
    check_time("READY low", ready_off_at - sleep_rose_at, 20.0);
    check_time("WL_EN low", wl_off_at - sleep_rose_at, 20.0);
    check_time("PCH_EN low", pch_off_at - sleep_rose_at, 40.0);
    check_time("VGND_EN low", vgnd_off_at - sleep_rose_at, 60.0);
    check_time("header off", header_off_at - sleep_rose_at, 80.0);

    // SLEEP raised at every step of the wake-up, for every length, then lowered again
    for (int low_edges = 1; low_edges <= 12; low_edges++) begin
      for (int high_edges = 1; high_edges <= 10; high_edges++) begin
        hold_sleep(1'b0, low_edges);
        hold_sleep(1'b1, high_edges);
        wake_up($sformatf("after SLEEP low %0d and high %0d edges", low_edges, high_edges));
        access(1);
        power_down($sformatf("after SLEEP low %0d and high %0d edges", low_edges, high_edges));
      end
    end

    // SLEEP lowered at every step of the power-down, for every length, then raised again
    wake_up("before the interrupted power-downs");
    for (int high_edges = 1; high_edges <= 10; high_edges++) begin
      for (int low_edges = 1; low_edges <= 12; low_edges++) begin
        access(1);
        hold_sleep(1'b1, high_edges);
        hold_sleep(1'b0, low_edges);
        power_down($sformatf("after SLEEP high %0d and low %0d edges", high_edges, low_edges));
        wake_up($sformatf("after SLEEP high %0d and low %0d edges", high_edges, low_edges));
      end
    end

    // random SLEEP, with CLK low throughout
    repeat (4000) begin
      @(posedge clkao);
      if ($unsigned($random(seed)) % 4 == 0) sleep <= !sleep;
    end
    wake_up("after random SLEEP");
    access(2);

    // CLK a nanosecond after READY is allowed
    power_down("before the first access at READY");
    @(posedge clkao);
    sleep <= 1'b0;
    @(posedge ready);
    @(posedge long_ready);
    flags_before = flags_now();
    #1 clk = 1'b1;
    #(CLK_HIGH_NS) clk = 1'b0;
    #(CLK_LOW_NS) expect_flags(flags_before, 0, "CLK 1 ns after READY");

    // MISBEHAVING USER
    // CLK raised 5 ns after SLEEP
    flags_before = flags_now();
    @(posedge clkao);
    sleep <= 1'b1;
    #5 clk = 1'b1;
    #(CLK_HIGH_NS) clk = 1'b0;
    expect_flags(flags_before, 2, "CLK raised after SLEEP");
    power_down("after CLK raised after SLEEP");

    // CLK raised during the wake-up
    flags_before = flags_now();
    @(posedge clkao);
    sleep <= 1'b0;
    #30 clk = 1'b1;
    #(CLK_HIGH_NS) clk = 1'b0;
    expect_flags(flags_before, 2, "CLK raised during the wake-up");
    wake_up("after CLK raised during the wake-up");

    // CLK raised after SLEEP fell again but before READY rose again
    flags_before = flags_now();
    hold_sleep(1'b1, 3);
    @(posedge clkao);
    sleep <= 1'b0;
    #5 clk = 1'b1;
    #(CLK_HIGH_NS) clk = 1'b0;
    expect_flags(flags_before, 2, "CLK raised before READY rose again");
    wake_up("after CLK raised before READY rose again");

    // SLEEP raised while CLK is high
    access(1);
    flags_before = flags_now();
    @(negedge clkao);
    clk = 1'b1;
    @(posedge clkao);
    sleep <= 1'b1;
    #(CLK_HIGH_NS) clk = 1'b0;
    expect_flags(flags_before, 2, "SLEEP raised while CLK is high");
    power_down("after SLEEP raised while CLK is high");
    wake_up("at the end");

    report();
  end

  // A hung bench ends as a failure
  initial begin
    #(2.0e6);
    fail("the stimulus did not finish");
    report();
  end

  task automatic report();
    int total_failures, total_flags;
    total_failures = failures + reference.failures + reference_long.failures + macro.failures + macro_long.failures;
    total_flags = flags_now();
    if (total_flags != expected_flags) begin
      $display("FAIL bench: %0d flags, %0d expected", total_flags, expected_flags);
      total_failures++;
    end
    $display("BENCH checks = %0d", reference.checks + reference_long.checks + macro.checks + macro_long.checks);
    $display("BENCH flags = %0d", total_flags);
    $display("BENCH expected_flags = %0d", expected_flags);
    $display("BENCH failures = %0d", total_failures);
    $finish;
  endtask

endmodule
