#!/usr/bin/env bash
# cal_sar RTL testbench in Icarus Verilog, prints failures = N
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1
log="$out/tb_cal_sar.log"

iverilog -g2012 -o "$out/tb_cal_sar.vvp" tests/rtl/tb_cal_sar.sv rtl/cal_sar.sv \
  rtl/cal_sar_cosim.sv rtl/cal_sar_force.sv || { echo "logic_bench: compile failed" >&2; exit 1; }

vvp -n "$out/tb_cal_sar.vvp" > "$log" 2>&1
status=$?
figure=$(grep -E '^failures = [0-9]+$' "$log" | tail -n 1)

# A run that stops early or prints no figure is a failed bench, not a pass
if [ "$status" -ne 0 ] || [ -z "$figure" ]; then
  tail -n 20 "$log" >&2
  echo "logic_bench: simulation failed (status $status)" >&2
  exit 1
fi
echo "$figure"
