# sigma(K) by block, with the servos (branch `sigma`)

The cut of commit a9583da (servos, lifted drains, drawn core), ac at tt over
the 16 fixed-seed samples. K is the loop gain |T| at the -180 degree point
of the ac bench's double injection (T from `loop_gain` in
`benches/aitpass_post.py`, the phase crossing interpolated in log f, the one
nearest f0). K from Q, (2Q - 1)/(2Q + 1), is given beside it and reads about
0.8 times the spread. sigma(K) is the samples' standard deviation (n - 1)
over their mean; sixteen samples give a sigma to about +-18% of itself.

## Runs

- `base`: `signoff sim signoff/aitpass.toml ac --corner tt --samples 16
  --out /tmp/h_sigma/base -j 2` in an unmodified copy of the worktree
  (/tmp/h_sigma/proj). It reproduces the CI run (/tmp/ci3) sample for
  sample: Q 9.133 to 247.8, f0 1.2401 to 1.2737 MHz, the same extracted
  core.
- `r_NAME`: `signoff sim signoff/mm.toml ac --corner tt --samples 16 --out
  /tmp/h_sigma/r_NAME -j 2` in the scratch copy /tmp/h_sigma/v/NAME.
  `mm.toml` is `aitpass.toml` with ap_core's `layout` and `schematic` keys
  replaced by `netlist = "build/ext/ap_core.sp"`: the core that signoff
  extracted in `base`, included as it is, with `mm_ok=0` on every device
  outside the group, and a 0 V source (Vs1) between section 1's OUT and
  section 2's input devices (its compressor cascodes, lift follower and
  drain-to-gate cap). adder, ptat_ref and pd_set are the schematics with
  `mm_ok=0` on every device outside the group. The deck gains a 0 V source
  at YIN (Vyin) and writes the op's VQA - VQ, y, s1 and a, and the
  closed-loop AC currents y, s1 and a. Scripts in /tmp/h_sigma/tools:
  tags.py tags each extracted device by block and role from its nets, mk.py
  writes a variant, ana.py reads a run.
- `r_sens_X`: the same with `--samples 0` (typical libraries, no mismatch)
  and one device of section 1 changed in the netlist: tail XTA of conveyor A
  (a) or B (b) 1% wider; Z copy XMZ of A (za) or B (zb) 1% wider; 1 mV in
  series with XMZ's gate in A (va) or B (vb). The runs r_dd_mir, r_dd_drv
  and the r_sens_ pairs ran two at a time with `-j 1`.
- Checks: `r_all` (nothing edited) gives `base`'s 16 samples (Q 9.133 to
  248, f0 1.2401 to 1.2737 MHz, loop within 0.0003 dB), so the netlist route
  and the two 0 V sources change nothing; `r_none` (every device mm_ok=0,
  two samples) gives two identical samples. No run.log of any run holds a
  transient op or an error, and every sample's post gave its figures.

The split is made on the extracted core itself, so no schematic-to-
extracted correction enters it. The extracted core has one instance, and one
draw, a finger (a 40 um unit is four); the schematic's ng=4 device is one
draw. Threshold draws average alike in both; the W and L draws (4 nm and 2
nm a device) average down by two in the extracted core.

## The kit's mismatch, and what mm_ok does

- MOS (sg13g2_moslv_mod_mismatch.lib): `delvto = agauss(0, 3.9 mV/sqrt(m l
  w), mm_ok)` (pMOS 2.2 mV), `factuo` 0.5% (pMOS 0.33%) over the same root,
  W and L `agauss` with 4 nm and 2 nm. mm_ok=0 gives the nominal device.
- rhigh and rppd (resistors_mod_mismatch.lib) are r3_cmc devices with
  `sw_mman=1` and `nsmm_rsh`, `nsmm_w`, `nsmm_l` = `gauss(1, 1, mm_ok)` (rsh
  5%, W and L 0.01 um, scaled by the model with the geometry). `gauss(1, 1,
  1)` has a mean of one, so the mismatch library's resistors sit off the
  typical library's: rhigh 0.5u x 50u 163.4 kOhm against 162.2 (+0.74%),
  rppd 0.5u x 15u +0.13%. mm_ok=0 drops the random part (40 instances:
  spread under 1e-15) and keeps that offset, which is also the mean with
  mm_ok=1 (163.6 kOhm over 40 draws, sigma 1.2%): mm_ok=0 does measure a
  resistor's share of a spread. All devices at mm_ok=0 against the typical
  libraries: Q 14.22 against 14.26, f0 1.2572 against 1.2581 MHz (r_none).
- cap_cmim: `agauss(1, 0.01, mm_ok)` over sqrt(area in um2): 0.01% for the
  88 um state capacitor.
- A device at mm_ok=0 draws nothing, and the devices after it take other
  draws at the same seed (a later device's current changed, kit decks). So
  sample N of one group's run is not sample N of another's: each run is 16
  fresh draws of its group, and the groups' sigmas add only on average (root
  sum of squares of the four groups 3.68% against 3.96% for all).

Kit decks in /tmp/h_sigma/kit, plain ngspice, `set num_threads=1`.

## sigma(K) by block

sigma of each section's DC ratio (s1/y, a/s1 from the op, with the servos
settled) and of its gain |H| at the -180 degree point (s1/y, a/s1 of the
closed-loop AC currents); "K2" is K/(|H1||H2|), the adder's part.

| mismatch in | sigma(K) (K range) | K from Q | Q | f0 MHz | DC ratio 1, 2 | gain at f180 1, 2 | K2 | run | first cut |
|---|---|---|---|---|---|---|---|---|---|
| all | 3.96% (0.8743 to 0.9948) | 3.24% | 9.13 to 248 (2 out) | 1.2401 to 1.2737 | 3.79%, 2.69% | 2.36%, 3.00% | 1.31% | r_all | 22% |
| four DDCC+ | 2.89% (0.8664 to 0.9473) | 2.37% | 8.52 to 22.7 | 1.2456 to 1.2680 | 0.04%, 0.02% | 1.91%, 1.33% | 0.11% | r_ddcc | 24% |
| sections' other devices | 1.57% (0.8935 to 0.9405) | 1.29% | 10.9 to 20.07 | 1.2448 to 1.2657 | 2.71%, 1.54% | 1.82%, 1.28% | 0.05% | r_sec | 4.0% |
| adder | 1.61% (0.8893 to 0.9426) | 1.32% | 10.5 to 20.82 | 1.2531 to 1.2619 | 2.75%, 1.91% | 1.32%, 0.89% | 1.23% | r_adder | 1.0% |
| reference and power-down set | 0.35% (0.9104 to 0.9231) | 0.31% | 13.0 to 15.39 | 1.2465 to 1.2712 | 0.01%, 0.00% | 0.18%, 0.15% | 0.02% | r_bias | 0.2% |

Within the groups:

| mismatch in | sigma(K) (K range) | K from Q | Q | f0 MHz | DC ratio 1, 2 | gain at f180 1, 2 | K2 | run |
|---|---|---|---|---|---|---|---|---|
| DDCC+ pairs and tails | 2.80% (0.8643 to 0.9681) | 2.29% | 8.4 to 37.92 (1 out) | 1.2511 to 1.2617 | 0.01%, 0.01% | 1.45%, 1.63% | 0.11% | r_dd_in |
| DDCC+ tails (XTA, XTB) | 2.53% (0.8733 to 0.9536) | 2.08% | 9.03 to 25.92 | 1.2464 to 1.2637 | 0.00%, 0.00% | 1.42%, 1.59% | 0.09% | r_dd_tail |
| DDCC+ pairs (XA1, XA2, XB1, XB2) | 0.05% (0.9164 to 0.9179) | 0.04% | 14.1 to 14.35 | 1.2569 to 1.2573 | 0.01%, 0.01% | 0.03%, 0.03% | 0.00% | r_dd_pair |
| DDCC+ all but pairs and tails (mirror, second stage, drivers, Z copies, bias, CC, RZ) | 1.30% (0.8886 to 0.9394) | 1.06% | 10.4 to 19.66 | 1.2460 to 1.2650 | 0.02%, 0.03% | 0.97%, 1.12% | 0.05% | r_dd_out |
| DDCC+ bias (PBI, VCP, VCN branches) | 0.22% (0.9134 to 0.9211) | 0.18% | 13.5 to 14.98 | 1.2514 to 1.2611 | 0.00%, 0.00% | 0.23%, 0.21% | 0.01% | r_dd_bias |
| DDCC+ mirrors (XMD, XMN and their cascodes) | 0.09% (0.9151 to 0.9185) | 0.07% | 13.9 to 14.45 | 1.2551 to 1.2586 | 0.02%, 0.02% | 0.08%, 0.04% | 0.00% | r_dd_mir |
| DDCC+ drivers and Z copies (XMX, XMXC, XMZ, XMZC) | 1.29% (0.9025 to 0.9436) | 1.06% | 12.0 to 21.18 | 1.2485 to 1.2661 | 0.01%, 0.01% | 0.58%, 1.10% | 0.05% | r_dd_drv |
| sections, compressor side (compressors, u copies, their cascodes, the compressor's lift) | 1.66% (0.8828 to 0.9329) | 1.37% | 9.8 to 17.71 | 1.2518 to 1.2716 | 2.24%, 1.61% | 1.59%, 1.28% | 0.05% | r_sec_in |
| sections, state side (X units, expanders, VF2, I_f sinks, state caps, the other lifts, clamps) | 0.08% (0.9162 to 0.9188) | 0.06% | 14.1 to 14.5 | 1.2543 to 1.2631 | 0.01%, 0.01% | 0.04%, 0.04% | 0.01% | r_sec_st |
| adder: K2, K3, reference and input arrays | 1.71% (0.8924 to 0.9413) | 1.40% | 10.8 to 20.35 | 1.2550 to 1.2593 | 0.00%, 0.99% | 0.04%, 0.50% | 1.36% | r_add_arr |
| adder: servos (sense units and arrays, OTAs, range stages) | 1.23% (0.8930 to 0.9346) | 1.00% | 10.8 to 18.16 | 1.2520 to 1.2601 | 2.74%, 2.22% | 1.33%, 1.06% | 0.04% | r_add_servo |
| adder: the rest (bias, J, regulated input, trim, IOUT path, CAL replicas) | 0.10% (0.9159 to 0.9189) | 0.08% | 14.0 to 14.54 | 1.2566 to 1.2577 | 0.00%, 0.20% | 0.00%, 0.11% | 0.03% | r_add_rest |

The second stage, CC and RZ were not run alone; with the mirrors, bias and
drivers measured they hold little of r_dd_out's 1.30%.

The first cut's figures are R16's (schematic, no servos; its K2 25/31). The
nominal (typical libraries, r_all's tt run): K 0.9174 at 1.2505 MHz, Q
14.26, f0 1.2581 MHz, DC ratios 0.9895 and 0.9919, gains at f180 1.2438 and
1.2697, K2 part 0.5809 (18.07/31 = 0.5829), VQA - VQ +0.14 and +0.20 mV.

## Per-sample figures

All mismatch (r_all): f0, Q, K, the -180 degree point, each section's gain
there, the K2 part, each section's DC ratio with the servos settled, each
section's gain at 100 kHz (above the servos, below f0), VQA - VQ.

| sample | f0 MHz | Q | K | f180 MHz | H1 at f180 | H2 at f180 | K2 part | s1/y DC | a/s1 DC | H1 100 kHz | H2 100 kHz | VQA1 - VQ1 mV | VQA2 - VQ2 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.2524 | 12.71 | 0.9076 | 1.2434 | 1.2757 | 1.2219 | 0.5823 | 1.0084 | 0.9496 | 1.0774 | 0.9991 | +2.93 | +3.24 |
| 2 | 1.2456 | 17.37 | 0.9317 | 1.2394 | 1.2443 | 1.3225 | 0.5661 | 0.9667 | 0.9837 | 1.0671 | 1.1065 | -1.30 | -1.74 |
| 3 | 1.2528 | 28.09 | 0.9569 | 1.2491 | 1.2712 | 1.3104 | 0.5744 | 1.0061 | 1.0145 | 1.1112 | 1.0956 | +0.99 | -0.01 |
| 4 | 1.2601 | 13.61 | 0.9137 | 1.2520 | 1.2529 | 1.2590 | 0.5792 | 0.9522 | 0.9932 | 1.0801 | 1.0403 | +1.55 | +4.78 |
| 5 | 1.2619 | 24.24 | 0.9505 | 1.2577 | 1.2766 | 1.2695 | 0.5865 | 1.0023 | 0.9897 | 1.1316 | 1.0525 | +1.61 | -3.89 |
| 6 | 1.2678 | 11.41 | 0.8990 | 1.2592 | 1.2563 | 1.2182 | 0.5874 | 1.0145 | 0.9282 | 1.1108 | 1.0218 | -2.33 | -0.16 |
| 7 | 1.2500 | 248.00 | 0.9948 | 1.2496 | 1.3272 | 1.2787 | 0.5861 | 1.0861 | 0.9484 | 1.1711 | 1.0734 | +1.04 | +2.07 |
| 8 | 1.2533 | 52.58 | 0.9766 | 1.2511 | 1.2676 | 1.3181 | 0.5845 | 0.9954 | 0.9871 | 1.0832 | 1.1098 | -0.30 | +0.05 |
| 9 | 1.2629 | 9.13 | 0.8743 | 1.2511 | 1.2595 | 1.2186 | 0.5697 | 1.0293 | 0.9505 | 1.0886 | 1.0006 | +0.35 | -5.55 |
| 10 | 1.2566 | 9.56 | 0.8791 | 1.2438 | 1.2413 | 1.2207 | 0.5802 | 0.9870 | 0.9530 | 1.0355 | 0.9923 | +3.24 | +2.76 |
| 11 | 1.2586 | 17.38 | 0.9318 | 1.2521 | 1.2568 | 1.2555 | 0.5905 | 1.0010 | 1.0166 | 1.0990 | 1.0326 | +0.18 | +1.77 |
| 12 | 1.2487 | 9.46 | 0.8785 | 1.2370 | 1.1876 | 1.2795 | 0.5781 | 0.9589 | 1.0148 | 0.9952 | 1.0697 | +0.76 | -3.64 |
| 13 | 1.2401 | 14.43 | 0.9187 | 1.2326 | 1.2806 | 1.2143 | 0.5908 | 1.0245 | 0.9817 | 1.0945 | 1.0156 | +5.01 | +1.34 |
| 14 | 1.2564 | 10.36 | 0.8881 | 1.2455 | 1.2608 | 1.2339 | 0.5709 | 0.9947 | 0.9719 | 1.0771 | 1.0169 | -0.40 | -0.17 |
| 15 | 1.2737 | 9.76 | 0.8822 | 1.2621 | 1.2337 | 1.2492 | 0.5724 | 0.9385 | 0.9751 | 1.0662 | 1.0113 | -1.32 | +4.88 |
| 16 | 1.2481 | 14.25 | 0.9176 | 1.2406 | 1.2922 | 1.2199 | 0.5821 | 1.0579 | 0.9692 | 1.1265 | 1.0094 | +0.88 | -1.25 |

K and Q by group (each run its own 16 draws):

| sample | all: K, Q | ddcc: K, Q | sec: K, Q | adder: K, Q | bias: K, Q |
|---|---|---|---|---|---|
| 1 | 0.9076, 12.71 | 0.8977, 11.4 | 0.9206, 14.85 | 0.9128, 13.47 | 0.9218, 15.15 |
| 2 | 0.9317, 17.37 | 0.9300, 16.93 | 0.9197, 14.68 | 0.9253, 15.82 | 0.9191, 14.6 |
| 3 | 0.9569, 28.09 | 0.9374, 19.07 | 0.9078, 12.67 | 0.9190, 14.55 | 0.9193, 14.62 |
| 4 | 0.9137, 13.61 | 0.9327, 17.66 | 0.9030, 12.02 | 0.9184, 14.45 | 0.9199, 14.75 |
| 5 | 0.9505, 24.24 | 0.9297, 16.85 | 0.8935, 10.88 | 0.8893, 10.47 | 0.9207, 14.91 |
| 6 | 0.8990, 11.41 | 0.9473, 22.7 | 0.9081, 12.72 | 0.9306, 17.08 | 0.9130, 13.43 |
| 7 | 0.9948, 248 | 0.9414, 20.31 | 0.9074, 12.63 | 0.9192, 14.62 | 0.9182, 14.42 |
| 8 | 0.9766, 52.58 | 0.8876, 10.28 | 0.8949, 11.04 | 0.9110, 13.15 | 0.9231, 15.39 |
| 9 | 0.8743, 9.13 | 0.8664, 8.52 | 0.9103, 13.04 | 0.9212, 14.99 | 0.9165, 14.05 |
| 10 | 0.8791, 9.56 | 0.8985, 11.47 | 0.9187, 14.49 | 0.9242, 15.6 | 0.9213, 15.03 |
| 11 | 0.9318, 17.38 | 0.8672, 8.61 | 0.9212, 14.99 | 0.9426, 20.82 | 0.9104, 13.03 |
| 12 | 0.8785, 9.46 | 0.8859, 10.13 | 0.8954, 11.1 | 0.9201, 14.75 | 0.9202, 14.81 |
| 13 | 0.9187, 14.43 | 0.9119, 13.32 | 0.9196, 14.63 | 0.9207, 14.89 | 0.9189, 14.54 |
| 14 | 0.8881, 10.36 | 0.9299, 16.93 | 0.9352, 18.33 | 0.8929, 10.84 | 0.9190, 14.57 |
| 15 | 0.8822, 9.76 | 0.9343, 18.06 | 0.9405, 20.07 | 0.9354, 18.4 | 0.9193, 14.56 |
| 16 | 0.9176, 14.25 | 0.9061, 12.43 | 0.9337, 17.93 | 0.8939, 10.92 | 0.9158, 13.97 |
| sigma(K)/K | 3.96% | 2.89% | 1.57% | 1.61% | 0.35% |

| sample | dd_in: K, Q | dd_tail: K, Q | dd_pair: K, Q | dd_out: K, Q | sec_in: K, Q | sec_st: K, Q | add_arr: K, Q | add_servo: K, Q | add_rest: K, Q |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.9185, 14.45 | 0.9308, 17.11 | 0.9167, 14.13 | 0.9135, 13.6 | 0.9329, 17.71 | 0.9175, 14.27 | 0.9283, 16.52 | 0.9205, 14.84 | 0.9166, 14.11 |
| 2 | 0.9189, 14.53 | 0.9011, 11.8 | 0.9168, 14.16 | 0.9080, 12.72 | 0.9092, 12.89 | 0.9172, 14.23 | 0.9333, 17.81 | 0.9346, 18.16 | 0.9189, 14.54 |
| 3 | 0.9142, 13.71 | 0.9243, 15.6 | 0.9178, 14.34 | 0.9251, 15.75 | 0.8871, 10.22 | 0.9169, 14.17 | 0.9138, 13.62 | 0.9094, 12.93 | 0.9171, 14.2 |
| 4 | 0.9280, 16.45 | 0.9261, 15.99 | 0.9176, 14.31 | 0.9184, 14.42 | 0.9290, 16.69 | 0.9167, 14.14 | 0.9099, 13 | 0.9019, 11.89 | 0.9184, 14.45 |
| 5 | 0.9225, 15.22 | 0.9300, 16.94 | 0.9171, 14.21 | 0.8886, 10.38 | 0.8987, 11.49 | 0.9188, 14.5 | 0.9145, 13.74 | 0.9216, 15.05 | 0.9159, 13.99 |
| 6 | 0.9444, 21.43 | 0.9536, 25.92 | 0.9179, 14.35 | 0.9126, 13.42 | 0.8828, 9.8 | 0.9176, 14.3 | 0.8924, 10.77 | 0.9140, 13.67 | 0.9174, 14.25 |
| 7 | 0.9098, 12.99 | 0.9014, 11.8 | 0.9169, 14.17 | 0.9040, 12.17 | 0.9091, 12.86 | 0.9176, 14.3 | 0.9309, 17.17 | 0.9177, 14.31 | 0.9180, 14.37 |
| 8 | 0.9240, 15.55 | 0.8954, 11.11 | 0.9170, 14.19 | 0.9394, 19.66 | 0.9315, 17.33 | 0.9162, 14.05 | 0.9287, 16.62 | 0.8930, 10.83 | 0.9168, 14.16 |
| 9 | 0.8643, 8.4 | 0.8733, 9.03 | 0.9176, 14.3 | 0.9123, 13.35 | 0.9121, 13.34 | 0.9177, 14.31 | 0.9154, 13.9 | 0.9310, 17.19 | 0.9172, 14.22 |
| 10 | 0.9681, 37.92 | 0.8887, 10.38 | 0.9174, 14.27 | 0.9106, 13.11 | 0.8964, 11.2 | 0.9167, 14.13 | 0.9411, 20.3 | 0.9238, 15.5 | 0.9165, 14.1 |
| 11 | 0.9202, 14.79 | 0.9323, 17.53 | 0.9176, 14.3 | 0.9152, 13.86 | 0.9093, 12.89 | 0.9180, 14.37 | 0.9062, 12.49 | 0.9156, 13.94 | 0.9176, 14.3 |
| 12 | 0.9099, 12.99 | 0.8836, 9.92 | 0.9175, 14.29 | 0.9304, 17.05 | 0.9136, 13.6 | 0.9166, 14.12 | 0.8947, 11.03 | 0.9328, 17.66 | 0.9165, 14.1 |
| 13 | 0.8887, 10.4 | 0.9250, 15.77 | 0.9173, 14.24 | 0.9216, 15.03 | 0.9048, 12.27 | 0.9165, 14.1 | 0.9173, 14.24 | 0.9251, 15.78 | 0.9187, 14.5 |
| 14 | 0.9458, 22.09 | 0.8822, 9.77 | 0.9171, 14.21 | 0.9091, 12.89 | 0.8890, 10.41 | 0.9179, 14.35 | 0.8955, 11.1 | 0.9295, 16.81 | 0.9169, 14.16 |
| 15 | 0.8969, 11.29 | 0.9148, 13.81 | 0.9164, 14.08 | 0.9169, 14.17 | 0.9126, 13.41 | 0.9163, 14.07 | 0.9244, 15.64 | 0.9257, 15.91 | 0.9162, 14.04 |
| 16 | 0.8803, 9.63 | 0.9325, 17.59 | 0.9171, 14.21 | 0.9014, 11.84 | 0.9166, 14.1 | 0.9165, 14.09 | 0.9413, 20.35 | 0.9238, 15.52 | 0.9163, 14.07 |
| sigma(K)/K | 2.80% | 2.53% | 0.05% | 1.30% | 1.66% | 0.08% | 1.71% | 1.23% | 0.10% |

| sample | dd_bias: K, Q | dd_mir: K, Q | dd_drv: K, Q |
|---|---|---|---|
| 1 | 0.9176, 14.31 | 0.9185, 14.45 | 0.9141, 13.68 |
| 2 | 0.9193, 14.62 | 0.9166, 14.13 | 0.9185, 14.45 |
| 3 | 0.9198, 14.73 | 0.9151, 13.86 | 0.9138, 13.62 |
| 4 | 0.9173, 14.24 | 0.9168, 14.16 | 0.9198, 14.71 |
| 5 | 0.9191, 14.58 | 0.9164, 14.09 | 0.9025, 11.97 |
| 6 | 0.9160, 14.01 | 0.9173, 14.25 | 0.9122, 13.37 |
| 7 | 0.9211, 14.98 | 0.9164, 14.1 | 0.9261, 15.99 |
| 8 | 0.9167, 14.12 | 0.9168, 14.16 | 0.9088, 12.84 |
| 9 | 0.9190, 14.57 | 0.9165, 14.11 | 0.9255, 15.86 |
| 10 | 0.9166, 14.1 | 0.9166, 14.12 | 0.9342, 18.03 |
| 11 | 0.9194, 14.63 | 0.9162, 14.06 | 0.9092, 12.89 |
| 12 | 0.9162, 14.05 | 0.9168, 14.16 | 0.9092, 12.86 |
| 13 | 0.9183, 14.44 | 0.9180, 14.38 | 0.9054, 12.36 |
| 14 | 0.9170, 14.19 | 0.9153, 13.89 | 0.9369, 18.83 |
| 15 | 0.9149, 13.81 | 0.9164, 14.08 | 0.9436, 21.18 |
| 16 | 0.9134, 13.53 | 0.9168, 14.15 | 0.9142, 13.69 |
| sigma(K)/K | 0.22% | 0.09% | 1.29% |

## The finding

Of the 3.96% (r_all), the four DDCC+ carry 2.89% (r_ddcc), and within them
the eight input-pair tails (XTA, XTB, 24u/1u in four fingers, 32 of the 260
devices) carry 2.53% alone (r_dd_tail); pairs and tails together 2.80%
(r_dd_in). The tails move no DC: in r_dd_tail VQA - VQ spreads 0.03 and 0.04
mV (2.8 and 2.0 mV with all of the DDCC+ in r_ddcc) and the DC ratios stay
at 0.9895 and 0.9919 to 1e-5; the servos never see them. They move a gain.

A DDCC+ gives V(XFB) = V(Y3) + (gm_A/gm_B)(V(Y1) - V(Y2)), where pair A
takes (Y1, Y2) from tail XTA and pair B takes (Y3, XFB) from tail XTB; in
weak inversion each pair's gm is I_tail/(2 n V_T), so gm_A/gm_B = I_TA/I_TB
= 1 + gamma. The state enters each conveyor through pair A (VQA - VC in A,
VC - VQ in B), v_u and VF2 through pair B. At rest the state term is a few
mV, so gamma leaves the quiescent currents, which the servo compares, where
they were; in small signal the integrator settles at v_c = v_u/(1 + gamma_A)
and conveyor B returns (1 + gamma_B) v_c, so the low-pass term of the
section runs at (1 + gamma_B)/(1 + gamma_A) of its quiescent ratio: gain 1 +
2(gamma_B - gamma_A) between the servo's band and f0, about 1 + (gamma_B -
gamma_A) at f0. Seen: in r_ddcc a section's gain at 100 kHz spreads 1.010 to
1.114 while its DC ratio holds to 0.04%, and the gain at f180 follows it
with correlation 0.99 and slope 0.66 (section 1) and 0.70 (section 2); in
r_dd_tail 0.998 and 0.996, slopes 0.64 and 0.72. Measured directly (typical
libraries, no mismatch; section 1's tail XTA four fingers 6u to 6.06u): in
conveyor B (gamma_B +1%, r_sens_b) K 0.9174 to 0.9260 (+0.94%), Q 14.26 to
15.98, section 1's gain at f180 1.2438 to 1.2544 (+0.85%), at 100 kHz
+1.57%; in conveyor A (gamma_A +1%, r_sens_a) K to 0.9094 (-0.87%), Q 12.93,
gain at f180 -0.85%, at 100 kHz -1.49%; DC ratios and VQA - VQ unchanged to
0.03 mV in both. So K moves 0.9% for 1% of one conveyor's tail ratio.

The tail's own draw: 0.91% of its current a tail as drawn (kit deck, 60
tails 4 x 6u/1u on one mm_ok=0 diode, 5 uA, V_SD 0.35 V; V_SG 0.39 V), so
sigma(gamma) = 1.28% a conveyor. A threshold step moves a conveyor's offset,
which the servo nulls; only the tails' ratio is a gain.

The rest, each over the budget on its own and none seen by the servo:

- Sections, 1.57% (r_sec), all on the compressor side (1.66%, r_sec_in; the
  state side 0.08%, r_sec_st: every error there is a g that the servo
  nulls). The compressor's draw counts against its u copy (epsilon, which
  moves the DC gain but not the gain at f0) and against the servo's sense
  unit on its gate; servo 1 holds I(XSS)/I(XSY) at one, servo 2 the sensed a
  over I(XSS), so the K error is (d_SY - 2 d_c1 - d_c2 + d_u1 + d_u2 -
  alpha)/2, with d each unit's current error at one gate voltage and alpha
  the a-sense's: XSS cancels between the two servos, the compressor of
  section 1 counts twice. First order, a section's gain at f0 moves (Delta +
  epsilon)/2 (Delta its DC ratio's error, epsilon its u copy's): with 1.73%
  a unit (kit deck: 60 units 4 x 10u/1u at 5 uA, V_DS 0.35 V) that gives
  2.1% and 1.9% for the two sections' own devices; r_sec_in measures 1.59%
  and 1.28%, and the DC ratios 2.24% and 1.61% against 2.45% and 1.73% from
  d_c2 - d_c1 and d_c2.
- Adder arrays, 1.71% (r_add_arr): the K2 part moves 1.36% (K2 against the
  31-unit reference array, 0.15u/1.5u units), and the reference array also
  moves servo 2's a-sense (DC ratio 2 0.99%). A unit 0.15u/1.5u at 0.16 uA
  draws 5.5% (kit deck, 60 units on one mm_ok=0 diode), so 18.07 against 31
  units is 1.6% on paper.
- Adder servos, 1.23% (r_add_servo): the sense units XSY and XSS against the
  compressors and the a-sense arrays; DC ratios 2.74% and 2.22%.

- The rest of the DDCC+, 1.30% (r_dd_out), is all in the drivers and Z
  copies (1.29%, r_dd_drv; mirrors 0.09%, r_dd_mir; bias 0.22%, r_dd_bias).
  A step of 1 mV on the gate of section 1's conveyor B Z copy (XMZ,
  10u/0.5u, r_sens_vb) moves VQA1 +0.50 mV and K 0.9174 to 0.9231 (+0.62%),
  the section's gain at 100 kHz +1.0%; the same on conveyor A's (r_sens_va)
  K +0.12%. A 1% wider XMZ (r_sens_zb, r_sens_za) moves K +0.04% and -0.03%.
  So a width step, which scales current and gm alike, is nulled, and a
  threshold step is not: the copy runs in moderate inversion, where a
  threshold step moves its current ratio by more than its gm ratio; the
  servo nulls the current ratio and leaves the gm ratio. In conveyor B that
  ratio scales the 2x term (a gain, as gamma_B); in conveyor A it scales the
  integrator, which the DC point absorbs. sigma of XMZ against XMX 2.2 mV um
  / sqrt(5 um2) x sqrt(2) = 1.39 mV: K 0.62%/mV x 1.39 mV x sqrt(2) sections
  = 1.2%, as measured.

The excess of each section's gain at f180 over its DC ratio (1.26 against
0.99 nominally) is the conveyors' lag (doc/notes/section.md); the DDCC+
bias, which sets the conveyors' speed, spreads K by only 0.22% (r_dd_bias)
and f0 by 1.2514 to 1.2611 MHz.

## Levers

Each share below scales as 1/sqrt(area) at a fixed W/L (the draw of the
threshold and of W and L both do); the W/L, and so each device's bias
voltage, stays.

| lever | its group now | after | cost |
|---|---|---|---|
| DDCC+ tails XTA, XTB (and the PBI diode XMB1 alike) 4x: 4 x 12u/2u | 2.53% (r_dd_tail); 0.91% a tail | 0.45% a tail (kit deck), K 2 x 0.9 x 0.64% = 1.15% | +72 um2 a device, 12 devices: 0.9k um2 (0.8% of the core's 108,289 um2); PBI's gate 120 to 330 um2 |
| the same 16x: 4 x 24u/4u | | 0.22% a tail, K 0.56% | 4.3k um2 (4% of the core); PBI's gate 1,200 um2, its pole about ten times lower |
| compressor, u copy, sense units XSY and XSS 4x: 4 x 20u/2u (W/L 40) | sections 1.57% (r_sec), servos 1.23% (r_add_servo); 1.73% a unit | 0.88% a unit (kit deck): sections about 0.8%, the servos' units about half | VU's gate 120 to 480 um2 a section: the compressor node's pole (92 MHz, design notes' in-loop table) near 25 MHz, about 3 degrees more lag a section at f0 (K2 retrim); XCc and the lift's loop sized again; +0.7k um2 |
| K2, IOUT-copy, reference and a-sense arrays 4x: 0.3u/3u units | arrays 1.71% (r_add_arr), K2 part 1.36%; 5.5% a unit | 2.6% a unit (kit deck): K2 part about 0.65% | FB carries the arrays' gates: its pole (32.5 MHz, adder bench in doc/notes/servo.md) near 8 MHz, 9 degrees at f0 against 2, which the K2 retrim must absorb at every corner; 16x (1.24% a unit) would put it near f0 |

No sizing at these costs reaches 1.2%: with all four the groups sum to about
sqrt(0.56^2 + 1.30^2 + 0.8^2 + 0.65^2 + 0.7^2 + 0.35^2) = 1.9%, the rest of
the DDCC+ (1.30%, r_dd_out) then first. Its lever: each conveyor's driver
and Z copy 4x (20u/1u, W/L kept): 0.7 mV against 1.39 mV, about 0.65%; cost
30 um2 more gate on G, the second stage's output, whose pole the stab bench
must check again (CC 0.73 pF there now). With it the five levers sum to
sqrt(0.56^2 + 0.65^2 + 0.8^2 + 0.65^2 + 0.7^2 + 0.35^2) = 1.5%.

The servos null quiescent ratios, and every term left is one that a
quiescent ratio cannot show: a gain (the tails' ratio, the Z copies' gm), a
copy that the servo does not compare (u copy against compressor), or the
servo's own copies. A servo on the incremental gain instead (in CAL, a small
pilot tone of a few tens of kHz into each section and a synchronous detector
of its output against its input) would see all of these at once and leave
the K2 and reference arrays and the bias blocks: about sqrt(1.36^2 + 0.35^2
+ 0.22^2) = 1.4% with today's arrays, 0.8% with the arrays 4x. Cost: a pilot
source, two detectors, a longer CAL, and a pilot that must not reach IOUT in
RUN.

## Failures met

1. **The bench gives no K at -180 degrees.** ac_post prints the loop at the
   fitted f0 (1.2581 MHz at tt), not at the -180 degree point (1.2505 MHz);
   read there, sigma(K) over the CI samples is 3.83%, against 3.96% at -180
   degrees (r_all). Fix (scratch only): ana.py reads lv.txt and li.txt,
   finds the phase crossing and interpolates |T| there.
2. **s1 cannot be read in the macro.** S1 is one net inside the drawn core,
   so the ac bench cannot split K into the sections' gains. Fix: the
   extracted netlist included through a `netlist` key, with a 0 V source
   ahead of section 2's input devices; r_all reproduces base, so the source
   changes nothing.
3. **mm_ok=0 changes the other devices' draws.** A device at mm_ok=0 draws
   no number, so every later device's draw moves at the same seed (kit
   decks): the groups' samples are not the baseline's samples, and a
   per-sample subtraction between runs is void. Fix: compare sigmas only,
   each over its own 16 draws (+-18% each).
4. **The resistors' mismatch is offset, not only spread.** `gauss(1, 1,
   mm_ok)` has a mean of one: the mismatch library's rhigh and rppd sit
   0.74% and 0.13% above the typical library's with mm_ok=0 as with mm_ok=1
   on average. It moves Q 0.3% at tt, not the spread (r_none).
5. **Renamed tags left the S1 split naming old ones.** Once the lifts' parts
   were tagged by lift (follower_c ...), mk.py's list of section 2's input
   devices still named `follower` and `clift`; a variant made then would
   have kept S1 whole. Fix: the list renamed before the sub-group variants
   were written; every variant checked for Vs1 and seven devices on S1B.
