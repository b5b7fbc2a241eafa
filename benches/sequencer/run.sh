#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

bench=benches/sequencer
out=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "missing tool: $tool" >&2; exit 1; }
done

# COMPILE
iverilog -g2012 -o "$out/tb_sram_wake_seq.vvp" rtl/sram_wake_seq.sv \
  "$bench/sram_macro_model.sv" "$bench/wake_seq_reference.sv" "$bench/tb_sram_wake_seq.sv"
iverilog -g2012 -o "$out/tb_reset.vvp" rtl/sram_wake_seq.sv "$bench/tb_reset.sv"

# RUN
vvp -n "$out/tb_sram_wake_seq.vvp" > "$out/tb_sram_wake_seq.log"
vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log"

python3 -m ebenrow.logic_reports sequencer "$out/tb_sram_wake_seq.log" "$out/tb_reset.log"
