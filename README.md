# Aitpass

Aitpass is a hard IF band-pass macro for the wake-up receiver of a low-power
radio on IHP SG13G2: a current-mode companding (log-domain) filter centred at
1.3 MHz with a Q of 15, drawing under 350 uA at 1.2 V, back in band within
35 us of leaving power-down, for 1.08 to 1.32 V and -40 to 105 C, untrimmed.
Its limits are those of the "Aitpass specification", locked in
`signoff/aitpass.limits.toml` and `signoff/ap_core.limits.toml`.

State: the second cut, with its model, the sequencer's benches and flow,
and a datasheet (`doc/datasheet.md`). Each section's DC gain is held by its
own servo (bounded in range, acquired in the sequencer's CAL state, its
sense diodes bypassed at f0 so that the signal does not move it), the
exponential devices' drains are lifted (over 8 V_T at four corners; 6.0 to
6.7 V_T at ss_cold in the inversion attempts' runs, pending), and the
core (both sections with their four DDCC+) is drawn, DRC and LVS clean, and
extracted: every macro bench simulates the extracted core. A real-number
SystemVerilog model (`model/`) takes its parameters from the blocks at each
corner and meets the transistors' f0 within 0.06%; the sequencer's clock
is gated by the kit's latch-based gate, and its bench, reset test and
OpenROAD flow pass. The verdict of `signoff run signoff/aitpass.toml` is
SIGNOFF OPEN: what fails stands in `signoff/pending` with its figure and
reason (q over mismatch, THD at the hot corners, wake at the cold corners,
the K2 fault's q check, and CI's time).

## Block diagram

```
  IIN (Norton source 100k || 2p, AC-coupled)
   |
 +-v----------+  YIN = Y0 - K3 IIN - K2 A   +------------+  S1  +------------+
 | adder      |---------------------------->| ap_section |----->| ap_section |--+ A
 | K3 2.48/31 |<----------------------------+     #1     |      |     #2     |  |
 | K2 17.80/31|<---------------------------------------------------------------+
 +-+----------+   FB = A
   | IOUT (class A copy of YIN, nMOS pin devices only)
 adder: also one DC-gain servo per section (VQA1, VQA2), loop opened in CAL
 ptat_ref: I_f = V_T ln 9 / R (5.1 uA), 2 I_f per section, NB, PB
 pd_set:   header VDD -> VDDA, VQ1 and VQ2 (state reference and clamp level)
 aitpass_seq (CLK, RST_N, EN) -> PWR_ON, CLAMP, CAL, READY    (sg13g2_stdcell)
```

Each `ap_section` is a first-order companding all-pass,
H(s) = -(s - w0)/(s + w0), w0 = I_f/(C n V_T): a compressor, two DDCC+
(`ddcc_plus`), nMOS exponential units in weak inversion under cascodes on VQ (V_DS over
8 V_T at four corners, 6.0 to 6.7 V_T at ss_cold), lifted by followers with drain-to-gate caps, one
11.6 pF cap_cmim and a clamp switch. Two in a loop of gain K = K1 K2 give
Q = (1 + K)/(2 (1 - K)); K2 is set from the simulated sections' K1 so that
Q is near 15 (K near 29/31) at tt.

| file | block |
|---|---|
| `cells/ddcc_plus.sp` | DDCC+: V_X = V_Y1 - V_Y2 + V_Y3, I_Z = I_X (two-stage, Miller) |
| `cells/ap_section.sp` | companding all-pass section |
| `cells/adder.sp` | ratioed mirror adder, regulated input, IOUT |
| `cells/ptat_ref.sp` | subthreshold beta-multiplier reference, static start-up |
| `cells/pd_set.sp` | header, VQ replica and buffers |
| `cells/aitpass_analog.sp`, `cells/aitpass.sp` | wiring |
| `cells/ap_core.sp` | the drawn core: both sections (`scripts/draw_core.py` draws it) |
| `rtl/aitpass_seq.sv` | wake-up sequencer (OFF, WAIT for 16 CLK, CAL for 16, RUN) |
| `model/aitpass_model.sv` | the real-number model: T(s) from the sections and the adder, with a memoryless distortion term (`doc/model.md`) |
| `flow/seq/`, `scripts/seq_flow.sh` | the sequencer through the kit's stock OpenROAD flow, timed at slow and fast with a 5% derate |

## Results (second cut)

Figures of the run `make test` (`.ci/run`) on a clean clone of commit
6ae2a97 with an empty HOME, 42.7 minutes on 8 cores (the commits after it
change the pending list and the docs only). That machine ran ngspice
about 1.9 times as long as the one of the CI run of 7233a62 (18.8 minutes,
the same analog cells: the ac bench at tt took 57 s there against about
30 s). The CI run of 773368a gave the same figures in 28.0 minutes, on a
faster machine (the ac bench at tt about 38 s). Every
macro bench simulates the core extracted from its layout and the other
blocks (adder, reference, pd_set, sequencer cells) from their transistor
netlists; signoff's tables label such runs "schematic" because those
blocks have no layout. Every figure of the measured rows is in
`doc/results.md` (written by `scripts/results_table.py`) and in the
datasheet's table (`scripts/datasheet_table.py`); thd and wake at the
corners without a figure, and the unstable sample's f0, come from the same
run's post logs; what is unmet stands in `signoff/pending` with its reason.
The words on thd at ff_hot and at 1.32 V, 105 C with typical transistors,
and on wake at ff_hot and ss_cold, come from later runs on the same cells
(commit b9059ea; `doc/design-notes.md`, failures 39, 40 and 42).

| row | limit | tt | other corners and samples | bench |
|---|---|---|---|---|
| f0_typical | 1.235 to 1.365 MHz, extracted core | 1.2686 MHz | - | ac |
| f0 | 0.91 to 1.69 MHz, 16 samples | 1.2686 MHz | 16 samples 1.2569 to 1.2903 | ac |
| q | 8 to 30, 16 samples | 15.59 | 16 samples 9.214 to 64.59, 2 over 30 (unmet) | ac |
| f0_corners (project) | 0.91 to 1.69 MHz, every corner | 1.2686 | ss_cold 1.0467, ss_hot 1.0011, ff_cold 1.597, ff_hot 1.4767 | ac |
| q_corners (project) | 8 to 30, every corner | 15.59 | ss_cold 16.9, ss_hot 10.62, ff_cold 16.97, ff_hot 13.31 | ac |
| gain_f0 (project) | -1 to +1 dB | 0.6272 dB | - | ac |
| thd | at most 3% | 2.299% (1.2 V, 27 C) | ss_cold 2.672, ff_cold 1.934; ss_hot 3.293 (unmet); ff_hot fails: THD is over 3% below 0.5 I_f out, a level that the tone does not reach; typical transistors at 1.32 V, 105 C, a crossing outside the signed-off corners, fail too (unmet) | tone |
| wake | at most 35 us | 24.44 us | ss_hot 25.98, ff_hot met; ff_cold no figure (output still moving at the end); ss_cold fails: the output overshoots after READY and is not within 1 dB of its settled amplitude within 35 us of EN (this run stalled there at 3.75 us, R18) (unmet) | wake |
| i_pd | at most 1 uA at ff_hot | - | 0.8262 uA (ff_hot; 0.6993 with the AND gate of 7233a62) | pd |
| i_active | at most 350 uA | 346.5 uA | - | idd |
| noise (stretch) | at least 40 dB | 28.7 dB | - | noise |
| stability | at least 60 degrees | 72.79 | ss_cold 70.23, ss_hot 77.91, ff_cold 61.51, ff_hot 66.92 | stab |
| startup | at most 20 us | 7.269 us | 5.368 to 8.956 us over the corners | startup |
| core_f180 (ap_core) | 0.91 to 1.69 MHz, extracted | 1.3333 MHz, SIGNOFF PASS | ss_cold 1.1214, ss_hot 1.0389, ff_cold 1.6888 (0.0012 under the limit), ff_hot 1.5596 | core |
| model_f0 | at most 3% | 0.03531% | ss_cold 0.01085, ss_hot 0.03982, ff_cold 0.05501, ff_hot 0.04572 | model |
| model_q (project) | 8 to 30, every corner | 15.81 | ss_cold 16.98, ss_hot 10.73, ff_cold 17.26, ff_hot 13.4 | model |
| seq_bench | 0 failures | 0 (46 checks) | - | seq |
| seq_reset | 0 unknown outputs | 0 | - | seq_reset |
| seq_routed | 0 violations | 0 | - | seq_flow |
| seq_slack_slow, seq_slack_fast | at least 0 ns, 5% derate | 0.3771 ns, 0.0997 ns | - | seq_flow |

## Make targets

| target | does |
|---|---|
| `make test` | the test command: extractor tests, then `signoff run` on each configuration in `signoff/` |
| `make sim CORNER=tt VDD=1.2 TEMP=27` | ac, tone and wake at one corner: f0, Q, THD and wake-up time |
| `make corners` | the benches at every corner (nominal) |
| `make mc` | the ac bench over its 16 fixed-seed mismatch samples at tt |
| `make seq-netlist` | Yosys synthesis of the sequencer to sg13g2_stdcell, as a SPICE subcircuit |
| `make cases` | rewrite the extractor's test cases (`tests/gen_cases.py`) |
| `make layout` | draws the core, `build/layout/ap_core.gds` (`scripts/draw_core.py`) |
| `make drc lvs pex` | signoff's checks on the drawn core; drc adds the project's own rule check (`scripts/rule_check.py`) |
| `make model CORNER=tt` | the model's parameters at one corner, then THD against level and the dynamic range on the model (`doc/model.md`) |
| `make seq` | the sequencer's self-checking bench, the Icarus reset test and the OpenROAD flow |
| `make plots`, `make plots-png` | the datasheet's plots (ac at every corner, wake at tt), from new runs or from those in `build/plots` |
| `make datasheet RUN="..." SIGNOFF_OUT=...` | the datasheet's rows table from a run's figures |

## Tools the project needs

- `signoff` (installed on this kind of machine; `signoff help`) is the
  project's sign-off. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Yosys with
  read_slang, Icarus Verilog 13 (the model, the sequencer's bench and reset
  test), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (the
  sequencer's flow), Python 3 with numpy and pytest (`.ci/run` installs the
  Python packages in a venv under `build/`); matplotlib for `make plots` and
  `make model`'s plot.

## Layout of the repository

- `cells/` hand-written SPICE subcircuits, one block a file. Their MOS
  devices leave ad, as, pd and ps unset, so the kit's model
  (`sg13g2_moslv_mod.lib`, as = 0) gives each the junction areas and
  perimeters of a drawn device from w and ng (one finger: as = ad =
  w x 0.34 um); the drawn core takes its own from extraction
- `benches/` plain ngspice decks, one per bench, and their post scripts
  (`aitpass_post.py` holds the extractors); `benches/stab.sp` is generated
  from the cells by `scripts/stab_bench.py`; `benches/blocks/` the blocks'
  own design benches (run by hand with `.spiceinit` beside them)
- `rtl/`, `scripts/` the sequencer and its synthesis; `benches/seq/` its
  self-checking bench and reset test; `flow/seq/` its OpenROAD flow
- `model/` the real-number model and its nominal parameters;
  `benches/model.py` the model bench
- `signoff/` the configuration, the locked limits and the pending list
- `tests/` tests of the extractors, the stab bench's generator and post,
  the rule check, the model and the datasheet's table; `tests/cases/`
  their inputs (the extractors' written by `tests/gen_cases.py`, the rule
  check's by `tests/gen_rule_cases.py`); `tests/faults/` the planted faults
- `doc/datasheet.md` the datasheet; `doc/results.md` every figure of the
  CI run; `doc/model.md` the model and its sweeps;
  `doc/design-notes.md` design failures and their fixes; `doc/notes/` the
  blocks' notes (sections, servos, layout, the stab and wake benches,
  mismatch by block, and the first cut's blocks);
  `doc/design_review.rst` the review table: every finding with its run
