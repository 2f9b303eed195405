* pd: power-down current of the macro and its sequencer
* EN low; four windows (IOUT at 0.3 V and VDD - 0.3 V, CLK held and
* running); each counts the VDD current and only the inward IIN and IOUT
* currents (R10, second review cases 1 and 2); the largest is printed
.include $ROOT/cells/aitpass_analog.sp
.include $ROOT/cells/aitpass.sp
.include $ROOT/build/seq/aitpass_seq.sp

Vdd vdd 0 {vdd}
Vrst rst 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ven en 0 0
* CLK held low in windows 1 and 3, running in 2 and 4
Bclk clkr 0 V = v(clkg) * v(ck2m)
Vck2m ck2m 0 pulse(0 1 0.25u 2n 2n 248n 500n)
Vclkg clkg 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd})
Iin 0 src dc 0
* Rs returns to 0.6 V, near IIN's level: to AC the same as to ground (R18)
Rs src sb 100k
Vsb sb 0 0.6
Cs src 0 2p
Cc src iinc 1n
Vmi iinc iin 0
Vm iout iouts 0
Vout iouts 0 pwl(0 0.3 20u 0.3 20.5u {vdd-0.3})
xdut vdd 0 iin iout clkr rst en ready aitpass

* a tighter truncation-error test: with the default (trtol 7) the step taken
* at a clock edge left a point Newton could not leave (R18)
.options trtol=1
.control
set num_threads=1
save i(Vdd) i(Vmi) i(Vm)
tran 20n 40u 0 5n
* currents into the macro: from VDD, into IIN, into IOUT
let idd = -i(Vdd)
let iiin = i(Vmi)
let iiout = -i(Vm)
meas tran d1 avg idd from=5u to=10u
meas tran a1 avg iiin from=5u to=10u
meas tran o1 avg iiout from=5u to=10u
meas tran d2 avg idd from=15u to=20u
meas tran a2 avg iiin from=15u to=20u
meas tran o2 avg iiout from=15u to=20u
meas tran d3 avg idd from=25u to=30u
meas tran a3 avg iiin from=25u to=30u
meas tran o3 avg iiout from=25u to=30u
meas tran d4 avg idd from=35u to=40u
meas tran a4 avg iiin from=35u to=40u
meas tran o4 avg iiout from=35u to=40u
let w1 = d1 + (a1 gt 0)*a1 + (o1 gt 0)*o1
let w2 = d2 + (a2 gt 0)*a2 + (o2 gt 0)*o2
let w3 = d3 + (a3 gt 0)*a3 + (o3 gt 0)*o3
let w4 = d4 + (a4 gt 0)*a4 + (o4 gt 0)*o4
let wa = (w1 gt w2)*w1 + (w1 le w2)*w2
let wb = (w3 gt w4)*w3 + (w3 le w4)*w4
let i_pd_ua = 1e6*((wa gt wb)*wa + (wa le wb)*wb)
let held_03_ua = w1*1e6
let clk_03_ua = w2*1e6
let held_hi_ua = w3*1e6
let clk_hi_ua = w4*1e6
print held_03_ua clk_03_ua held_hi_ua clk_hi_ua
print i_pd_ua
.endc
.end
