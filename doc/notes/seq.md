# aitpass_seq: sequencer, bench, reset test and flow

## Logic

`rtl/aitpass_seq.sv`. States OFF, WAIT (N = 16 CLK), CAL (M = 16 CLK),
RUN; outputs PWR_ON, CLAMP, CAL, READY:

| state | PWR_ON | CLAMP | CAL | READY |
|---|---|---|---|---|
| OFF | 0 | 1 | 0 | 0 |
| WAIT | 1 | 1 | 0 | 0 |
| CAL | 1 | 0 | 1 | 0 |
| RUN | 1 | 0 | 0 | 1 |

EN low or RST_N low clears all nine flops at once, with no clock edge
(R7). After the clear, EN or RST_N rising releases a two-flop synchroniser
(D = 1): PWR_ON rises on the second CLK edge, CAL 16 edges later, READY 16
edges after that, 17 us after EN at 2 MHz. CLK reaches the flops through the
kit's latch-based clock gate sg13g2_lgcp_1 with GATE = EN. Its latch is
transparent while CLK is low, so EN that moves while CLK is high changes
the gated clock only from the next CLK edge (design notes 35).

Synthesis: `make seq-netlist` (Yosys, `scripts/synth_seq.tcl`, typical
Liberty) gives 34 cells, 707.6 um2: 9 sg13g2_dfrbpq_1, 1 sg13g2_lgcp_1 and
24 gates. `scripts/seq_netlist.py` writes them as the kit's transistor
subcircuits in `build/seq/aitpass_seq.sp`, which the wake, pd and idd decks
include.

## Bench: seq (row seq_bench)

`benches/seq/seq_tb.sv`, run by `scripts/seq_bench.sh` in Icarus 13
(`iverilog -g2012`) with the kit's Verilog cell models. It runs
aitpass_seq driving `model/aitpass_model.sv` with `model/nominal.params`.
A 2 MHz CLK and a tone at 1.3 MHz, 2.5 uA, run throughout. Every check
prints what it expected and what it saw. The figure is `failures = N`;
`scripts/seq_bench.sh gates` runs the same bench on Yosys's netlist.

| case | checks |
|---|---|
| power-up | OFF before EN, iout 0 while PWR_ON is low; 2 CLK edges from EN to PWR_ON, WAIT 16, CAL 16, then RUN; READY within 35 us of EN; the output's envelope (peak of each half tone period) within 1 dB of its amplitude 100 us after EN, and staying there, within 35 us of EN |
| CLK stopped in RUN | 20 us with CLK held low: no output change, the envelope within 1 dB throughout |
| EN falling as CLK stops | CLK stops high as EN falls: OFF 1 ns later and still OFF 10 us later with no edge; iout 0 |
| EN pulse in WAIT | EN low for one period, from CLK high to CLK high across an edge: OFF at once, iout 0, then a whole restart (2, 16, 16) |
| EN pulse in CAL | the same in CAL |
| RST_N mid-run | RST_N low for 1 us in RUN: OFF at once and while low, then a whole restart |
| whole run | no output code outside the four states, no unknown code after the first clear, no gated-clock edge apart from a CLK edge of the same direction |

Run `signoff sim signoff/aitpass.toml seq --corner tt --samples 0` on the
commit that added the bench, with the model branch's model and nominal
parameters copied in: 46 checks, 0 failures, 21 s. The output came within
1 dB 24.80 us after EN, and READY 16.75 us after EN. The planted fault
(`tests/faults/seq_count_early.patch`) fails 4 checks: WAIT was 15 CLK in
each start-up.

The first clear is an edge. RST_N and EN start unknown and fall at 1 ns.
With values set by declaration the clear is low from t = 0 with no negedge,
and the RTL's flops stay unknown in Icarus (design notes 36).

## Reset test: seq_reset (row seq_reset)

`benches/seq/reset_tb.sv`, run by `scripts/seq_reset.sh` on the RTL and on
Yosys's gate netlist (`build/seq/aitpass_seq.v`, the kit's cell models).
The test has two copies whose flops and latch start unknown. One is cleared
by RST_N with EN high and CLK running, the other by EN low alone. Both are
released and run to RUN. Then EN falls (CLK high) in the first copy and
RST_N in the second, and after that the other input too. Every output of
both copies is sampled every 50 ns from 1 ns after the clear. The figure
`unknown_outputs` is the sum of the unknown output bits seen, over both
netlists. With the clear taken out of the counter's flops in a scratch copy,
the test counts 1380.

## Flow: seq_flow (rows seq_routed, seq_slack_slow, seq_slack_fast)

`scripts/seq_flow.sh` runs ORFS's stock flow (`$FLOW_HOME`, default
/opt/orfs/flow, platform ihp-sg13g2) with `flow/seq/config.mk` in
`build/seq_flow` (under signoff, in the run's own folder):

- Synthesis: read_slang.
- Corners: CORNERS = slow fast (the platform's 1.08 V 125 C and 1.32 V -40 C
  Liberty).
- Hold: HOLD_SLACK_MARGIN 0.1 ns.
- Floorplan: die 150 um square, core 25 to 125 um, the platform's power ring
  and grid.
- Clock tree: CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100.
- Fill: fill cells only, no decaps.
- SKIP_REPORT_METRICS, because EN gates the clock.

`flow/seq/aitpass_seq.sdc` sets:

- CLK at 500 ns, with an uncertainty of 0.25 ns for setup and 0.1 ns for
  hold.
- EN and RST_N asynchronous: set_max_delay 10 ns, ignoring clock latency,
  with no hold or removal check.
- Outputs: 100 ns max and 0 min, with 20 fF loads.
- Inputs driven by sg13g2_buf_4.
- Derates 0.95 early and 1.05 late on cells and nets.

After the flow, OpenSTA (`flow/seq/sta.tcl`) times the routed 6_final.odb
with the flow's extracted 6_final.spef at each corner, one corner a session,
with the same SDC and the clock propagated. Its figures:

- `slack_slow_ns`, `slack_fast_ns`: the worst of setup (with recovery) and
  hold (with removal) at the slow and the fast corner.
- `violations`: the sum of the detailed router's DRC count (5_route_drc.rpt),
  check_antennas, check_placement, check_setup's findings (unconstrained
  endpoints, unclocked registers, loops), and the slew, capacitance and
  fanout violators at both corners.

A missing tool, a failed step, a missing report or an unparsed figure exits
non-zero.

The parasitics come from the platform's one RCX rules file, so both corners
use nominal RC.

Run `signoff sim signoff/aitpass.toml seq_flow --corner tt --samples 0` on
the commit that added the flow, 2 cores, 2.1 minutes. Its figures:

| corner | setup slack | hold slack | worst |
|---|---|---|---|
| slow | 9.020 ns (recovery, EN to count[2], against the 10 ns bound) | 0.377 ns | 0.3771 ns |
| fast | 9.599 ns | 0.0997 ns (count[4] to CAL) | 0.0997 ns |

The run counted 0 violations: routing DRC 0, antennas 0, placement 0,
check_setup 0, slew, capacitance and fanout 0 at both corners.
