* tone: THD at f0 with an output peak of 0.5 I_f, through the source impedance
* the level is corrected at most three times to 0.5 I_f within 2% (R6); FFT
* of IOUT over whole cycles after 7 tau (the start 0.1% of its level) in
* tone_post.py; 100 points a period
.include $ROOT/cells/aitpass_analog.sp

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
Vcal cal 0 0
Iin 0 src dc 0 ac 1 sin(0 1n 1.3Meg)
* Rs returns to 0.6 V, near IIN's level: to AC the same as to ground (R18)
Rs src sb 100k
Vsb sb 0 0.6
Cs src 0 2p
Cc src iin 1n
Vm iout iouts 0
Vout iouts 0 0.6
xdut vdd 0 iin iout pwr clamp cal aitpass_analog

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V;
* the reference current is the voltage across the real one over its value
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let if_a = -v(xdut.xref.ns) * i(Vrr)
set ifv = "$&if_a"
ac dec 400 200k 8Meg
let mag = mag(i(Vm))
meas ac gpk max mag
meas ac f0 max_at mag
let lvl = gpk/sqrt(2)
meas ac flo when mag=lvl rise=1
meas ac fhi when mag=lvl fall=1
set gpkv = "$&gpk"
set f0v = "$&f0"
set flov = "$&flo"
set fhiv = "$&fhi"
* scalars live in the const plot, which every later plot sees
setplot const
let if_a = $ifv
let f0 = $f0v
let q = f0/($fhiv - $flov)
let tau = q/(3.14159265*f0)
let target = 0.5*if_a
let amp = target/$gpkv
let per = 1/f0
let tstart = 7*tau
let tstop = tstart + 16*per
let tstep = per/100
let k = 0
let err = 1
dowhile k < 4
  alter @Iin[sin] = [ 0 $&amp $&f0 ]
  tran $&tstep $&tstop $&tstart
  let y = i(Vm) - mean(i(Vm))
  let pk = 0.5*(vecmax(y) - vecmin(y))
  set pkv = "$&pk"
  let yo = i(Vm)
  wrdata tone.txt yo
  setplot const
  let pk = $pkv
  let err = pk/target - 1
  echo "tone run $&k: amplitude $&amp A, output peak $&pk A, error $&err"
  if abs(err) < 0.02
    break
  end
  let amp = amp*target/pk
  let k = k + 1
end
let out_peak_ua = pk*1e6
echo "out_peak_ua = $&out_peak_ua" > tone_meta.txt
echo "f0_hz = $&f0" >> tone_meta.txt
echo "err = $&err" >> tone_meta.txt
let if_ua = if_a*1e6
echo "if_ua = $&if_ua" >> tone_meta.txt
.endc
.end
