#!/usr/bin/env bash
# cal_sar reset test in Icarus Verilog, prints unknown_outputs = N
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1
log="$out/tb_cal_sar_reset.log"

iverilog -g2012 -o "$out/tb_cal_sar_reset.vvp" tests/rtl/tb_cal_sar_reset.sv rtl/cal_sar.sv \
  rtl/cal_sar_cosim.sv rtl/cal_sar_force.sv || { echo "logic_reset: compile failed" >&2; exit 1; }

vvp -n "$out/tb_cal_sar_reset.vvp" > "$log" 2>&1
status=$?
figure=$(grep -E '^unknown_outputs = [0-9]+$' "$log" | tail -n 1)

if [ "$status" -ne 0 ] || [ -z "$figure" ]; then
  tail -n 20 "$log" >&2
  echo "logic_reset: simulation failed (status $status)" >&2
  exit 1
fi
echo "$figure"
