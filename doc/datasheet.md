# Aitpass datasheet

Aitpass is a hard IF band-pass macro on IHP SG13G2 for the wake-up receiver
of a low-power radio: a current-mode companding (log-domain) filter of two
first-order all-pass sections in a loop, centred at 1.3 MHz with a Q of 15
and unity gain at f0, untrimmed. A current into IIN comes out band-passed at
IOUT. A sequencer on the unswitched supply powers the filter up and down
from EN and a 2 MHz clock. The limits are those of the Aitpass
specification, section "Binding rows"; the figures below name the run that
made them.

## Ports

| port | direction | level | meaning |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | supply of the filter, through its header, and of the sequencer |
| VSS | supply | 0 V | ground |
| IIN | in | current; the node sits at 0.80 V at tt | signal current into a regulated low-impedance node (abs(Zin) 2.1 kOhm at f0, tt); the input array adds its own bias, so the source is AC-coupled |
| IOUT | out | current; the node held between 0.3 V and VDD - 0.3 V | class-A copy of the band-passed current, sunk by nMOS devices only, with a quiescent part near I_f (4.82 uA at tt) |
| CLK | in | CMOS, VDD | sequencer clock, 2 MHz; gated by EN inside, and may stop in power-down |
| RST_N | in | CMOS, VDD | asynchronous reset of the sequencer, active low; hold low (or hold EN low) from power-up until VDD is within 1.08 to 1.32 V, because the flops have no power-on clear |
| EN | in | CMOS, VDD | 1 runs, 0 powers down; its fall clears the sequencer at once, its rise is synchronised by two flops |
| READY | out | CMOS, VDD | 1 in RUN: clamps released, loop closed, servos at their RUN speed |

The subcircuit is `aitpass VDD VSS IIN IOUT CLK RST_N EN READY`
(`cells/aitpass.sp`): the analog part `aitpass_analog` and the sequencer
`aitpass_seq` (`rtl/aitpass_seq.sv`, synthesised to sg13g2_stdcell by `make
seq-netlist`). IIN's and IOUT's levels at tt are from the operating point of
the ac bench's circuit, run by hand in the `make plots` run folder of commit
4234474; Zin is the adder's block bench (`doc/notes/servo.md`).

## Supply and operating range

| quantity | range |
|---|---|
| VDD | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| corners signed off | tt (1.2 V, 27 C); ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), slow MOS with rppd and cap_cmim at +10%; ff_cold (1.32 V, -40 C), ff_hot (1.32 V, 105 C), fast MOS with rppd and cap_cmim at -10% |
| mismatch | 16 fixed-seed samples at tt for the f0 and q rows |
| source at IIN | the benches' Norton source: 100 kOhm in parallel with 2 pF, through 1 nF |
| load at IOUT | a 0.6 V source |
| bias current I_f | V_T ln 9 / R of an rppd resistor: 5.10 uA at tt, 3.62 uA at ss_cold (ac bench, `make plots` runs of commit 4234474) |

Active current at tt and power-down current at ff_hot are rows of the table
below (i_active, i_pd).

## Wake-up sequence

The sequencer's states and outputs (`rtl/aitpass_seq.sv`):

| state | PWR_ON | CLAMP | CAL | READY | lasts |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 0 | 0 | while EN or RST_N is low |
| WAIT | 1 | 1 | 0 | 0 | N = 16 CLK (8 us at 2 MHz) |
| CAL | 1 | 0 | 1 | 0 | M = 16 CLK (8 us) |
| RUN | 1 | 0 | 0 | 1 | until EN falls |

- PWR_ON turns on the header that feeds the filter's rail VDDA, and the
  bias reference.
- CLAMP holds each section's state capacitor at its replica's quiescent
  voltage VQ, and each servo's integrator at its reset level.
- CAL opens the filter's loop inside the adder (the feedback array fed a DC
  copy of its rest current, the input array's copies held at rest) and runs
  the gain servos at their fast speed.
- READY marks RUN: loop closed, servos at their slow speed.

EN's rise passes a two-flop synchroniser (two CLK), so PWR_ON rises within 1
us of EN, CLAMP falls and CAL rises 8 us later, and READY rises after 2 + 16
+ 16 CLK edges: in the wake run at tt (plot below) 0.75, 8.75 and 16.75 us
after EN's crossing of VDD/2. The filter then rings up from its DC state as
after a clamp release. EN low or RST_N low clears every flop asynchronously:
the macro is back in OFF without a clock, and CLK is gated by EN, so the
flops stay still in power-down. The flops have no power-on clear, so RST_N
or EN must be held low from power-up until VDD is within 1.08 to 1.32 V.

The wake row is timed from EN's crossing of VDD/2 to the end of the last
period of the output's envelope outside 1 dB of its settled amplitude, with
a tone at f0 for 2.5 uA peak at the output (0.5 of I_f's design value)
(wake bench). At tt that is
24.44 us (`make plots` run of commit 4234474, as in the CI run of 7233a62):
7.7 us after READY.

## Gain servos

Q = (1 + K)/(2 (1 - K)), with K = K1 K2 the loop gain at f0, so a 1% error
in K moves Q by about 15%. A section's gain at f0 is g and its DC gain
2g - 1, so each section gets a servo in the adder that holds its DC gain at
one: it compares the quiescent current at the section's output with that at
its input (sense units on the compressors' gates, into pMOS diodes),
integrates the difference on a 16 pF cap_cmim (node W), and shifts the Y1
input of the section's first conveyor (VQA) through a range stage that
keeps VQA - VQ within +-19 mV at tt, +-14 mV at ss_cold and +-25 mV at
ff_hot whatever W does (`cells/adder.sp`).

- CAL: a second OTA joins W through pMOS switches and the loop is open, so
  the servos acquire from their reset level at full speed without the
  filter's signal. Each CAL loop crosses unity at 0.16 MHz at tt (phase
  margin 74 and 76 degrees), a time constant near 1 us against CAL's 8 us.
- RUN: the CAL OTA is off; a slow OTA, on whenever VDDA is up, holds the
  correction. Each RUN loop crosses unity at 4.7 to 4.8 kHz at tt (margin 73 and
  74 degrees), so the filter's own signal at f0 does not move it: its
  inputs are low-passed near 30 kHz (the low-pass bypassed until RUN, so
  that it enters RUN settled), and the sense diodes carry 26 pF each, so
  that their log does not rectify the signal.

Loop speeds from the stab bench at tt (`signoff sim signoff/aitpass.toml
stab --corner tt --samples 0` on the cells of commit 4234474, loops sv1c,
sv2c, sv1r, sv2r broken at W).

What the servos cannot hold: the conveyors' tail and Z-copy mismatch
scales their gain at f0 and leaves the quiescent currents, so the servos do
not see it; sigma(K) stays near 4% at tt against the 1.2% budget (project
item sigma_k below). The CAL mirror reaches W through an nMOS switch, so
the CAL loops act at every corner: at ss_cold sv1c 51.21 dB at DC and 76.73 degrees, sv2c 51.09 dB (stab bench,
the CI run of 6ae2a97). The servo loops' phase margins at every corner enter
the stability row.

## Rows

Every row of `signoff/aitpass.toml` (the locked rows of the Aitpass
specification and the project's own), and the drawn core's row of
`signoff/ap_core.toml`, at each corner, with the span of the 16 mismatch
samples where a row has them. Source: "extracted core" for the benches on
the whole macro, which simulate the core (both sections and their four
DDCC+) extracted from its layout and the other blocks (adder, reference,
pd_set, the sequencer's kit cells) from their transistor netlists; "model"
for the real-number model; "RTL" and "flow" for the sequencer's bench and
its OpenROAD flow. The startup bench simulates the reference and pd_set
alone; the stab bench breaks the blocks' local loops in schematic copies of
their devices fed the macro's node voltages (`doc/notes/stab.md`).
`make datasheet RUN="..." SIGNOFF_OUT=...` rewrites the table from a run's
`spec/values.csv`.

<!-- rows: begin, written by scripts/datasheet_table.py -->

Generated by `scripts/datasheet_table.py` from the CI run of 6ae2a97 (.ci/run on a clean clone, empty HOME, 2026-12-25); do not edit by hand.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch | status | source |
|---|---|---|---|---|---|---|---|---|---|
| f0_typical | 1.235 to 1.365 MHz | 1.2686 | - | - | - | - | - | met | extracted core |
| f0 | 0.91 to 1.69 MHz | - | - | - | - | - | 16 samples at tt: 1.2569 to 1.2903 | met | extracted core |
| q | 8 to 30 | - | - | - | - | - | 16 samples at tt: 9.214 to 64.59; 2 outside | unmet | extracted core |
| thd | at most 3% | 2.299 | 2.672 | 3.293 (unmet) | 1.934 | no figure | - | unmet, from the run logs | extracted core |
| wake | at most 35 us | 24.44 | no figure | 25.98 | no figure | 16.25 | - | unmet, from the run logs | extracted core |
| i_pd | at most 1 uA | - | - | - | - | 0.82618 | - | met | extracted core |
| i_active | at most 350 uA | 346.5 | - | - | - | - | - | met | extracted core |
| noise | at least 40 dB | 28.7 (unmet) | - | - | - | - | - | unmet (stretch) | extracted core |
| stability | at least 60 deg | 72.79 | 70.23 | 77.91 | 61.51 | 66.92 | - | met | extracted core; local loops on schematic copies |
| startup | at most 20 us | 7.269 | 7.399 | 8.956 | 5.368 | 5.982 | - | met | schematic: reference and pd_set |
| model_f0 | at most 3% | 0.03531 | 0.01085 | 0.03982 | 0.05501 | 0.04572 | - | met | model |
| seq_bench | at most 0 | 0 | - | - | - | - | - | met | RTL |
| seq_reset | at most 0 | 0 | - | - | - | - | - | met | RTL |
| seq_routed | at most 0 | 0 | - | - | - | - | - | met | flow |
| seq_slack_slow | at least 0 ns | 0.37715 | - | - | - | - | - | met | flow |
| seq_slack_fast | at least 0 ns | 0.09973 | - | - | - | - | - | met | flow |
| gain_f0 (project) | -1 to 1 dB | 0.6272 | - | - | - | - | - | met | extracted core |
| f0_corners (project) | 0.91 to 1.69 MHz | 1.2686 | 1.0467 | 1.0011 | 1.597 | 1.4767 | - | met | extracted core |
| q_corners (project) | 8 to 30 | 15.59 | 16.9 | 10.62 | 16.97 | 13.31 | - | met | extracted core |
| model_q (project) | 8 to 30 | 15.81 | 16.98 | 10.73 | 17.26 | 13.4 | - | met | model |
| core_f180 (ap_core) | 0.91 to 1.69 MHz | 1.3333 | 1.1214 | 1.0389 | 1.6888 | 1.5596 | - | met | extracted core alone |

Rows:

- f0_typical: centre frequency at 1.2 V, 27 C, typical, with the core extracted
- f0: centre frequency at every corner and across mismatch, within 30% of 1.3 MHz
- q: quality factor at every corner and across mismatch
- thd: THD at f0 with an output peak of 0.5 I_f, through the source impedance
- wake: power-down release to output within 1 dB of its settled amplitude, with the sequencer
- i_pd: power-down current of macro and sequencer at 1.32 V, 105 C, fast
- i_active: active supply current at 1.2 V, 27 C, typical
- noise: in-band output noise from .noise, below an output of 0.5 I_f peak
- stability: least phase margin of every feedback amplifier (each DDCC+ X loop and any other)
- startup: bias reference from supply ramp and from enable to 90% of its settled current
- model_f0: the model's f0 against the transistors' at the same corner
- seq_bench: self-checking sequencer bench around the model: failed checks
- seq_reset: Icarus reset test: outputs unknown after reset
- seq_routed: the stock OpenROAD flow: routing and DRC violations
- seq_slack_slow: worst setup and hold slack at the slow corner with a 5% derate
- seq_slack_fast: worst setup and hold slack at the fast corner with a 5% derate
- gain_f0: gain IOUT/IIN at f0 through the source, within 1 dB of unity
- f0_corners: centre frequency at every corner (nominal), within 30% of 1.3 MHz
- q_corners: quality factor at every corner (nominal)
- model_q: the model's quality factor at every corner (nominal)
- core_f180: frequency at which the extracted core's two sections in cascade turn the phase by 180 degrees

Runs that gave no figure, with the last line of their log:

- thd at ff_hot: tone level not within 2% of 0.5 I_f after three corrections (-0.112)
- wake at ss_cold: no post or command log
- wake at ff_cold: wake_post: the output still moves away from its settled amplitude at the end of the run, over 0.5 dB from it: the run cannot show the wake-up over

<!-- rows: end -->

The table gives the figures as the run's posts printed them. THD fails at
105 C with typical, slow and fast transistors. At ff_hot the output does
not reach 0.5 I_f. Wake at ff_hot is met, but the post's ff_hot figure
ends before READY and is not a wake time. Wake at ss_cold fails: the output overshoots after READY and is
not within 1 dB of its settled amplitude within 35 us of EN. The CI run
gives no figure there because its transient stalled at a CLK edge (R18).

## Unmet rows and their best figures

From `signoff/pending`; "this run" is the CI run of commit 6ae2a97.

| row | this run | earlier attempts | what is open |
|---|---|---|---|
| q | 9.214 to 64.59 over the 16 samples, 2 over 30; nominal 15.59 (f0 met over the same 16) | servos: 8.7 to 28.3, all 16 met, on the schematic of one-finger units; fingered units and lift resistors: 9.13 to 247.8, 2 outside (CI run of c900062); 9.549 to 85.07 and one unstable sample (CI runs of 7233a62 and 1fd08fb) | the loop gain at -180 degrees spans -1.07 to -0.12 dB and past 0 dB against the 0.80 dB the row allows: no K2 fits all 16; sigma(K) |
| thd | tt (1.2 V, 27 C) 2.299%, ss_cold 2.672%, ff_cold 1.934% (met); ss_hot 3.293%; ff_hot fails: THD is over 3% below 0.5 I_f out, a level that the tone does not reach; typical transistors at 1.32 V, 105 C, a crossing outside the signed-off corners, fail too | first cut 1.5% at tt, 7.1% at ff_hot; fingered units and lift resistors 2.962 to 4.085% over the corners (CI run of c900062) | at the hot corners the gain at f0 is 0.74 (-2.6 dB), so 0.5 I_f out takes 0.67 to 0.8 I_f in; at ff_hot the output compresses |
| wake | tt 24.44 us, ss_hot 25.98, ff_hot met; ff_cold no figure; ss_cold fails: the output overshoots after READY and is not within 1 dB of its settled amplitude within 35 us of EN (this run stalled there at 3.75 us, R18) | first cut 8.36 to 24.82 us; fingered units: no figure at ss_cold and ff_cold (CI run of c900062); ss_cold ran through with no figure (7233a62) and outlasted its 30 minutes (1fd08fb) | ff_cold: the output ends 0.652 dB under its settled amplitude, still moving; ss_cold: the servos leave CAL about 2.5 mV from the point that RUN brings them to, and the CI run's transient stalls at a CLK edge |
| noise (stretch) | 28.7 dB at tt | - | against 40 dB; VQ's noise leads |

Faults: the K2 array drawn with 31 units moves the model's Q to -2.46 to
-2.83 at every corner (caught, k2_array_model_q); its twin on the q row
cannot be judged while the q row fails without it (pending
aitpass:faults:k2_array_q; under the fault the 16 samples give q -1.96 to
-2.39).

Project items open besides the rows (`signoff/pending`):

- sigma_k: sigma(K) 3.96% at tt over the 16 samples against the 1.2%
  budget; the conveyors' tails and Z copies lead (`doc/notes/mismatch.md`).
- inversion_ss_cold: the exponential units' inversion coefficient at
  ss_cold is 0.132 as drawn against at most 0.1 (`doc/notes/section.md`),
  and their V_DS at ss_cold 6.0 to 6.7 V_T against 8 (item vds_ss_cold).
- ci_time: the CI run of 773368a took 28.0 minutes and that of 6ae2a97,
  on the same cells and benches but a slower machine, 42.7 minutes,
  against the 30 that the Aitpass specification aims at.

## Plots

AC response |IOUT/IIN| at the five corners, nominal (`make plots`: the ac
bench at each corner; `scripts/plot_ac.py`). The bench's grid is 100 points
a decade, so the drawn peak may lie up to about 0.6 dB (at Q 17) under the
fitted peak that the rows give.

![AC response at the corners](ac_corners.png)

THD against output level at f0, tt, from the real-number model (`make
model CORNER=tt` on commit c76aeb0, `doc/model.md`): 2.06% at 0.5 I_f
(the tone bench on the transistors: 2.299%), 3% at 0.570 I_f, no figure
from 0.8 I_f, where the model's distortion term, measured to 0.85 I_f, is
extrapolated. The model leaves out the third harmonic, so at the other
corners it reads THD up to 44% low against the tone bench.

![THD against level, model](model_thd_tt.png)

Wake-up at tt: the current into IOUT with its settled amplitude's 1 dB
window, and EN, PWR_ON, CLAMP, CAL and READY (`make plots`: the wake bench
at tt; `scripts/plot_wake.py`). The tone runs from t = 0; in WAIT a
little of it reaches IOUT through the adder while the sections are clamped,
and in CAL the input array's copies are held at rest.

![Wake-up at tt](wake.png)

The drawn core, `ap_core`: both sections with their four DDCC+
(`scripts/layout_png.py`).

![ap_core layout](ap_core.png)
