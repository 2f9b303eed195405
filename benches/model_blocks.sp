* model_blocks: the blocks' transfers in the macro, servos settled (RUN)
* run A drives IIN (the macro's own AC, as ac.sp); run B injects at S1.
* y (adder to section 1) and a (section 2 to the adder) are sensed by Vy
* and Vx, the current into IIN by Vi; v(s1) gives the S1 node's split.
* Tones: the two sections driven at YIN, 0.5 and 0.85 I_f peak (YIN's DC
* is near 0.94 I_f: a deeper tone cuts section 1 off) at the closed loop's
* peak, the loop opened for AC by Lb and Cb (1 H and 1 uF; in the AC runs
* 1 pH and 1e-21 F, a short and an open)

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
Vcal cal 0 0

* source: Norton 100k || 2p, AC-coupled into IIN
Iin 0 src dc 0 ac 1
Rs src 0 100k
Cs src 0 2p
Cc src iis 1n
Vi iis iin 0
Vm iout iouts 0
Vout iouts 0 0.6

xpd  vdd vdda 0 pwr vq1 vq2 pb pd_set
xref vdda 0 pwr ifa if2a ifb if2b nb pb ptat_ref
xadd iin fb yo iout vqa1 vqa2 vdda 0 nb pb cal clamp vu1 vu2 vq1 vq2 adder
Vy yo yin 0
xcore yin s1 fa vdda 0 ifa if2a ifb if2b vq1 vq2 vqa1 vqa2 clamp nb vu1 vu2 ap_core
Vx fa fx 0
Lb fx fb 1p
Cb fx 0 1e-21
Is1 0 s1 dc 0 ac 0
Ity 0 yo dc 0 sin(0 0 1Meg)

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let if_a = -v(xref.ns) * i(Vrr)
set ifv = "$&if_a"
echo "if_a = $&if_a" > blocks_meta.txt
ac dec 100 400k 8Meg
let h = i(Vm)
let y = i(Vy)
let a = i(Vx)
let ii = i(Vi)
let vs = v(s1)
wrdata blocks_a.txt h y a ii vs
let mag = mag(h)
meas ac fpk max_at mag
set fpkv = "$&fpk"
echo "f_tone = $&fpk" >> blocks_meta.txt
echo "lo = 0.5" >> blocks_meta.txt
echo "hi = 0.85" >> blocks_meta.txt
alter @Iin[acmag] = 0
alter @Is1[acmag] = 1
ac dec 100 400k 8Meg
let y = i(Vy)
let a = i(Vx)
let ii = i(Vi)
let vs = v(s1)
wrdata blocks_b.txt y a ii vs
alter Lb = 1
alter Cb = 1u
setplot const
let if_a = $ifv
let f = $fpkv
let per = 1/f
let tstep = per/64
let tstop = 5*per
let tstart = 2*per
let amp = 0.5*if_a
alter @Ity[sin] = [ 0 $&amp $&f ]
tran $&tstep $&tstop $&tstart $&tstep
let y = i(Vy)
let a = i(Vx)
wrdata tone_lo.txt y a
setplot const
let amp = 0.85*if_a
alter @Ity[sin] = [ 0 $&amp $&f ]
tran $&tstep $&tstop $&tstart $&tstep
let y = i(Vy)
let a = i(Vx)
wrdata tone_hi.txt y a
.endc
.end
