#!/usr/bin/env bash
# The sequencer's self-checking bench (benches/seq/seq_tb.sv) in Icarus:
# aitpass_seq driving the macro's model, model/aitpass_model.sv, with
# model/nominal.params. The sequencer is the RTL, or with "gates" Yosys's
# netlist (make seq-netlist). Prints every check and "failures = N".
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
command -v iverilog >/dev/null || { echo "seq_bench: iverilog is not installed"; exit 1; }
case ${1:-rtl} in
  rtl) dut=rtl/aitpass_seq.sv ;;
  gates) dut=build/seq/aitpass_seq.v ;;
  *) echo "usage: seq_bench.sh [rtl|gates]"; exit 1 ;;
esac
for f in "$dut" model/aitpass_model.sv model/nominal.params "$cells/sg13g2_stdcell.v"; do
  [ -f "$f" ] || { echo "seq_bench: $f is missing"; exit 1; }
done
[ "$dut" = rtl/aitpass_seq.sv ] || [ "$dut" -nt rtl/aitpass_seq.sv ] || {
  echo "seq_bench: $dut is older than the RTL (make seq-netlist)"; exit 1; }
work=${SIGNOFF_DIR:-build/seq}
mkdir -p "$work"
# the kit's cell models draw "sorry: ifnone" notes from Icarus; anything else fails
iverilog -g2012 -o "$work/seq_tb.vvp" benches/seq/seq_tb.sv "$dut" model/aitpass_model.sv \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/seq_tb.iverilog.log" || {
  cat "$work/seq_tb.iverilog.log"; exit 1; }
grep -v "sorry: ifnone with an edge-sensitive path" "$work/seq_tb.iverilog.log" || true
vvp -n "$work/seq_tb.vvp" +params=model/nominal.params | tee "$work/seq_tb.log"
grep -q "^failures = [0-9]*$" "$work/seq_tb.log" || { echo "seq_bench: no figure"; exit 1; }
