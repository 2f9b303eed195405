* wake: power-down release to output within 1 dB of its settled amplitude
*
* The whole macro with the sequencer as the kit's transistor netlists. RST_N
* is pulsed low at t = 0 (R7); CLK runs at 2 MHz; a tone at f0, sized for an
* output peak of 0.5 I_f, runs from t = 0; EN rises at 1 us. The run lasts
* 5 tau past the release (tau = Q/(pi f0)). A second instance (the analog
* part, held running) gives this bench's own AC: f0, Q, gain, and the
* settled amplitude it predicts. benches/wake_post.py takes t_wake from EN's
* crossing of VDD/2 to the last time the output's envelope lies outside
* 1 dB of its settled amplitude (R11); a wake-up that never settles prints
* the run's length (R9).
.include $ROOT/cells/aitpass_analog.sp
.include $ROOT/cells/aitpass.sp
.include $ROOT/build/seq/aitpass_seq.sp

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
Vrst rst 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Iin 0 src dc 0 sin(0 1n 1.3Meg)
* Rs returns to 0.6 V, near IIN's level: to AC the same as to ground (R18)
Rs src sb 100k
Vsb sb 0 0.6
Cs src 0 2p
Cc src iin 1n
Vm iout iouts 0
Vout iouts 0 0.6
xdut vdd 0 iin iout clk rst en ready aitpass

* the reference instance for this bench's own AC (held running)
Vdd2 vdd2 0 {vdd}
Vpwr2 pwr2 0 {vdd}
Vcl2 cl2 0 0
Iin2 0 src2 dc 0 ac 1
Rs2 src2 0 100k
Cs2 src2 0 2p
Cc2 src2 iin2 1n
Vm2 iout2 iouts2 0
Vout2 iouts2 0 0.6
Vcal2 cal2 0 0
xac vdd2 0 iin2 iout2 pwr2 cl2 cal2 aitpass_analog

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V;
* the reference current is the voltage across the real one over its value
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

* a tighter truncation-error test: with the default (trtol 7) the step taken
* at a clock edge left a point Newton could not leave (R18)
.options trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 400 200k 8Meg
let mag = mag(i(Vm2))
meas ac gpk max mag
meas ac f0 max_at mag
let lvl = gpk/sqrt(2)
meas ac flo when mag=lvl rise=1
meas ac fhi when mag=lvl fall=1
set gpkv = "$&gpk"
set f0v = "$&f0"
set flov = "$&flo"
set fhiv = "$&fhi"
setplot const
let f0 = $f0v
let q = f0/($fhiv - $flov)
let tau = q/(3.14159265*f0)
* the tone for 0.5 I_f at the output, I_f taken as its design value here;
* the post script reads the running I_f from the end of the run
let amp = 0.5*5e-6/$gpkv
let per = 1/f0
* release 2 + 16 + 10 CLK after EN (14 us); 5 tau past it and 2 us more, and
* over 35 us past EN, so that a wake-up that never settles fails the row (R9)
let tstop = 1e-6 + 14.5e-6 + 5*tau + 2e-6
if tstop lt 37e-6
  let tstop = 37e-6
end
let tstep = per/100
alter @Iin[sin] = [ 0 $&amp $&f0 ]
save i(Vm) v(en) v(ready) v(xdut.xana.xref.ns) i(Vrr)
* the reference instance off while the transient runs (its AC is taken);
* largest step 10 ns: 80 steps a cycle of f0
alter Vdd2 = 0
tran $&tstep $&tstop 0 10n
let yo = i(Vm)
let en_v = v(en)
let rdy = v(ready)
wrdata wake.txt yo en_v rdy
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
echo "if_ua = $ifv" >> wake_meta.txt
.endc
.end
