#!/usr/bin/env bash
# The Icarus reset test (benches/seq/reset_tb.sv) on the RTL and on Yosys's
# gate netlist of the kit's cells (make seq-netlist); prints each run's count
# and their sum, "unknown_outputs = N".
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
command -v iverilog >/dev/null || { echo "seq_reset: iverilog is not installed"; exit 1; }
[ -f build/seq/aitpass_seq.v ] || { echo "seq_reset: build/seq/aitpass_seq.v is missing (make seq-netlist)"; exit 1; }
[ build/seq/aitpass_seq.v -nt rtl/aitpass_seq.sv ] || {
  echo "seq_reset: build/seq/aitpass_seq.v is older than the RTL (make seq-netlist)"; exit 1; }
work=${SIGNOFF_DIR:-build/seq}
mkdir -p "$work"
total=0
for dut in rtl/aitpass_seq.sv build/seq/aitpass_seq.v; do
  iverilog -g2012 -o "$work/reset_tb.vvp" benches/seq/reset_tb.sv "$dut" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/reset_tb.iverilog.log" || {
    cat "$work/reset_tb.iverilog.log"; exit 1; }
  vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"
  n=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$work/reset_tb.log")
  [ -n "$n" ] || { cat "$work/reset_tb.log"; echo "seq_reset: no figure from $dut"; exit 1; }
  grep "^unknown output" "$work/reset_tb.log" | head -5 || true
  echo "$dut: $(sed -n 's/^samples = //p' "$work/reset_tb.log") samples, $n unknown output bits"
  total=$((total + n))
done
echo "unknown_outputs = $total"
