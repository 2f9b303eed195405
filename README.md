# Aitpass

Aitpass is a hard IF band-pass macro for the wake-up receiver of a low-power
radio on IHP SG13G2: a current-mode companding (log-domain) filter centred at
1.3 MHz with a Q of 15, drawing under 350 uA at 1.2 V, back in band within
35 us of leaving power-down, for 1.08 to 1.32 V and -40 to 105 C, untrimmed.
Its limits are those of the "Aitpass specification", locked in
`signoff/aitpass.limits.toml` and `signoff/ap_core.limits.toml`.

State: the second cut. Each section's DC gain is held by its own servo
(bounded in range, acquired in the sequencer's CAL state), the exponential
devices' drains are lifted over 8 V_T at every corner, and the core (both
sections with their four DDCC+) is drawn, DRC and LVS clean, and extracted:
every macro bench simulates the extracted core. The verdict of `signoff run
signoff/aitpass.toml` is SIGNOFF OPEN: what fails stands in
`signoff/pending` with its figure and reason (the q row over mismatch, THD,
stability, and the model and sequencer rows of the next issue).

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
8 V_T at every corner), lifted by followers with drain-to-gate caps, one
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

## Results (second cut)

Figures of the run `make test` (`.ci/run`) on a clean clone of commit
c900062 with an empty HOME, 45.7 minutes on 8 cores (the commits after it
change docs, pending reasons and the case generator's code, whose cases
came out byte-identical). Every macro bench simulates the core
extracted from its layout and the other blocks (adder, reference, pd_set,
sequencer cells) from their transistor netlists; signoff's tables label
such runs "schematic" because those blocks have no layout. Every figure of
the passing rows is in `doc/results.md` (written by
`scripts/results_table.py`); thd and wake come from the same run's post
logs; what is unmet stands in `signoff/pending` with its reason.

| row | limit | tt | other corners and samples | bench |
|---|---|---|---|---|
| f0_typical | 1.235 to 1.365 MHz, extracted core | 1.2581 MHz | - | ac |
| f0 | 0.91 to 1.69 MHz, 16 samples | 1.2581 MHz | samples 1.2401 to 1.2737 | ac |
| q | 8 to 30, 16 samples | 14.26 | samples 9.133 to 247.8, 2 over 30 (unmet) | ac |
| f0_corners (project) | 0.91 to 1.69 MHz, every corner | 1.2581 | ss_cold 1.0342, ss_hot 0.9923, ff_cold 1.585, ff_hot 1.4653 | ac |
| q_corners (project) | 8 to 30, every corner | 14.26 | ss_cold 15.23, ss_hot 10.6, ff_cold 15.05, ff_hot 12.6 | ac |
| gain_f0 (project) | -1 to +1 dB | -0.157 dB | - | ac |
| thd | at most 3% | 4.085% (unmet) | ss_cold 3.16, ss_hot 3.876, ff_cold 2.962; ff_hot no figure (level 11% low after three corrections) | tone |
| wake | at most 35 us | 18.29 us | ss_hot 19.14, ff_hot 17.01; ff_cold settled at 0.77 of its AC prediction, ss_cold no figure (its reference instance's AC failed) | wake |
| i_pd | at most 1 uA at ff_hot | - | 0.697 uA (ff_hot) | pd |
| i_active | at most 350 uA | 349.7 uA | - | idd |
| noise (stretch) | at least 40 dB | 29.07 dB | - | noise |
| stability | at least 60 degrees | no figure: conveyor B's +40 mV fixture has no loop gain | ss_hot, ff_hot: the compressor lift's fixture of section 2 reads under one at DC; ss_cold, ff_cold timed out | stab |
| startup | at most 20 us | 7.269 us | 5.368 to 8.956 us over the corners | startup |
| core_f180 (ap_core) | 0.91 to 1.69 MHz, extracted | 1.3273 MHz, SIGNOFF PASS | 1.0342 to 1.6814 MHz over the corners | core |
| model_f0, seq_* | | not built yet (issue 7) | | |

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
| `make model seq` | not built yet (they fail, saying so) |

## Tools the project needs

- `signoff` (installed on this kind of machine; `signoff help`) is the
  project's sign-off. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Yosys with
  read_slang, Python 3 with numpy and pytest (`.ci/run` installs the Python
  packages in a venv under `build/`).

## Layout of the repository

- `cells/` hand-written SPICE subcircuits, one block a file
- `benches/` plain ngspice decks, one per bench, and their post scripts
  (`aitpass_post.py` holds the extractors); `benches/blocks/` the blocks'
  own design benches (run by hand with `.spiceinit` beside them)
- `rtl/`, `scripts/` the sequencer and its synthesis
- `signoff/` the configuration, the locked limits and the pending list
- `tests/` extractor tests; `tests/cases/` their inputs, written by
  `tests/gen_cases.py`
- `doc/design-notes.md` design failures and their fixes; `doc/notes/` the
  blocks' notes (sections, servos, layout and the first cut's blocks);
  `doc/design_review.rst` the review table: every finding with its run
