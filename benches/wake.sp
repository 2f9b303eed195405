* wake: power-down release to output within 1 dB of its settled amplitude
*
* Two circuits in one run, so that each analysis carries one macro. The
* first (wake_tr = 0) is the analog part held running, wired as the ac
* bench's: its operating point and AC give this bench's own f0, Q and gain,
* the tone's level and frequency, and, from a transient of the same tone
* 6 tau long, the settled amplitude. The second (wake_tr = 1, this deck
* read again through wake_tr.cir) is the whole macro with the sequencer as
* the kit's transistor netlists: RST_N is pulsed low at t = 0 (R7); CLK runs
* at 2 MHz; the tone runs from t = 0; EN rises at 1 us. benches/wake_post.py
* takes t_wake from EN's crossing of VDD/2 to the last time the output's
* envelope lies outside 1 dB of the settled amplitude (R11); a wake-up that
* never settles prints the run's length (R9).
.include $ROOT/cells/aitpass_analog.sp
.include $ROOT/cells/aitpass.sp
.include $ROOT/build/seq/aitpass_seq.sp

.param wake_tr=0
Vdd vdd 0 {vdd}
* Rs returns to 0.6 V, near IIN's level: to AC the same as to ground (R18)
Rs src sb 100k
Vsb sb 0 0.6
Cs src 0 2p
Cc src iin 1n
Vm iout iouts 0
Vout iouts 0 0.6
.if (wake_tr == 1)
Vclk clk 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
Vrst rst 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Iin 0 src dc 0 sin(0 1n 1.3Meg)
xdut vdd 0 iin iout clk rst en ready aitpass
.else
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
Vcal cal 0 0
Iin 0 src dc 0 ac 1 sin(0 1n 1.3Meg)
xdut vdd 0 iin iout pwr clamp cal aitpass_analog
.endif

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V;
* the reference current is the voltage across the real one over its value
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

* a tighter truncation-error test: with the default (trtol 7) the step taken
* at a clock edge left a point Newton could not leave (R18); at trtol 1 it
* still does at ss_cold (8.50 us, VDDA), and trapezoidal at tt (wake.md)
.options trtol=1
.control
if $?wake_tr
  echo "the transient's circuit is loaded"
else
set wake_tr
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let if_op = -v(xdut.xref.ns) * i(Vrr) * 1e6
set ifopv = "$&if_op"
* each servo's correction VQA - VQ at the operating point, mV
let dq = (v(xdut.vqa1) - v(xdut.vq1))*1e3
set dq1v = "$&dq"
let dq = (v(xdut.vqa2) - v(xdut.vq2))*1e3
set dq2v = "$&dq"
ac dec 400 200k 8Meg
let h = i(Vm)
wrdata wake_ac.txt h
let mag = mag(h)
meas ac gpk0 max mag
let lvl = gpk0/sqrt(2)
meas ac flo when mag=lvl rise=1
meas ac fhi when mag=lvl fall=1
set flov = "$&flo"
set fhiv = "$&fhi"
* the peak on a grid of 300 steps across the band: the tone within
* f0/(600 Q) of it
ac lin 301 $flov $fhiv
let mag = mag(i(Vm))
meas ac gpk max mag
meas ac f0 max_at mag
set gpkv = "$&gpk"
set f0v = "$&f0"
setplot const
let f0 = $f0v
let q = f0/($fhiv - $flov)
let tau = q/(3.14159265*f0)
* the tone for 0.5 I_f at the output, I_f taken as its design value here
let amp = 0.5*5e-6/$gpkv
* release 2 + 16 + 16 CLK after EN (17 us); 5 tau past it and 2 us more, and
* over 35 us past EN, so that a wake-up that never settles fails the row (R9)
let tstop = 1e-6 + 17.5e-6 + 5*tau + 2e-6
if tstop lt 37e-6
  let tstop = 37e-6
end
let tstep = 1/(100*f0)
* the settled amplitude: the running part from its operating point, the
* same tone, the last 4 periods of 6 tau and 4 periods (6 tau: 0.25%)
alter @Iin[sin] = [ 0 $&amp $&f0 ]
let tsref = 6*tau + 4/f0
let tsrec = 6*tau
save i(Vm)
tran $&tstep $&tsref $&tsrec 10n
let yr = i(Vm)
wrdata wake_ref.txt yr
setplot const
echo "* wake transient" > wake_tr.cir
echo ".include run.sp" >> wake_tr.cir
echo ".param wake_tr=1" >> wake_tr.cir
echo ".end" >> wake_tr.cir
remcirc
source wake_tr.cir
alter @Iin[sin] = [ 0 $&amp $&f0 ]
save i(Vm) v(en) v(ready) v(xdut.pwr_on) v(xdut.clamp) v(xdut.cal) v(xdut.xana.xref.ns) i(Vrr) v(xdut.xana.vqa1) v(xdut.xana.vq1) v(xdut.xana.vqa2) v(xdut.xana.vq2)
* largest step 10 ns: Gear 2's damping there takes K down 5e-4 at 1.6 MHz,
* Q 0.7% (wake.md)
tran $&tstep $&tstop 0 10n
let yo = i(Vm)
let en_v = v(en)
let rdy = v(ready)
let dq1 = (v(xdut.xana.vqa1) - v(xdut.xana.vq1))*1e3
let dq2 = (v(xdut.xana.vqa2) - v(xdut.xana.vq2))*1e3
wrdata wake.txt yo en_v rdy dq1 dq2
* the sequencer's outputs, for the datasheet's plot (scripts/plot_wake.py)
let pwr_v = v(xdut.pwr_on)
let clamp_v = v(xdut.clamp)
let cal_v = v(xdut.cal)
wrdata wake_seq.txt pwr_v clamp_v cal_v rdy
let if_t = -v(xdut.xana.xref.ns) * i(Vrr) * 1e6
* the running reference current, at the end of the run
let if_ua = if_t[length(if_t)-1]
set ifv = "$&if_ua"
setplot const
echo "f0_hz = $&f0" > wake_meta.txt
echo "q = $&q" >> wake_meta.txt
echo "tau = $&tau" >> wake_meta.txt
let pred = amp*$gpkv
echo "pred_peak = $&pred" >> wake_meta.txt
echo "amp = $&amp" >> wake_meta.txt
echo "if_op_ua = $ifopv" >> wake_meta.txt
echo "dq1_op_mv = $dq1v" >> wake_meta.txt
echo "dq2_op_mv = $dq2v" >> wake_meta.txt
echo "if_ua = $ifv" >> wake_meta.txt
end
.endc
.end
