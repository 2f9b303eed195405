* noise: in-band output noise against 0.5 I_f peak (stretch row)
* Hsense reads IOUT as a voltage (R12); default solver, KLU breaks .noise
.include $ROOT/cells/aitpass_analog.sp

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
Vcal cal 0 0
Iin 0 src dc 0 ac 1
Rs src 0 100k
Cs src 0 2p
Cc src iin 1n
Vm iout iouts 0
Vout iouts 0 0.6
Hsense nout 0 Vm 1
Rsense nout 0 1G
xdut vdd 0 iin iout pwr clamp cal aitpass_analog

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V;
* the reference current is the voltage across the real one over its value
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let if_ua = -v(xdut.xref.ns) * i(Vrr) * 1e6
echo "if_ua = $&if_ua" > noise_meta.txt
ac dec 200 200k 8Meg
let h = i(Vm)
wrdata noise_ac.txt h
noise v(nout) Iin dec 200 200k 8Meg
setplot noise1
let sn = onoise_spectrum
wrdata noise_sp.txt sn
.endc
.end
