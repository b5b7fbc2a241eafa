// Wake-up sequencer with its ports gathered into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module sram_wake_seq_cosim (
    input  wire [2:0] inputs,   // sleep, rst_n, clkao
    output wire [4:0] outputs   // header on (HDR_N inverted), vgnd_en, pch_en, wl_en, ready
);

  logic hdr_n, vgnd_en, pch_en, wl_en, ready;

  sram_wake_seq sequencer (
      .clkao(inputs[0]),
      .rst_n(inputs[1]),
      .sleep(inputs[2]),
      .hdr_n(hdr_n),
      .vgnd_en(vgnd_en),
      .pch_en(pch_en),
      .wl_en(wl_en),
      .ready(ready)
  );

  // The digital nodes and d_cosim's outputs are 0 through the operating point, which is the power-down state
  // only if the header gate leaves inverted. The bench's bridge inverts it back.
  assign outputs = {!hdr_n, vgnd_en, pch_en, wl_en, ready};

endmodule
