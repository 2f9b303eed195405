* startup: the bias reference from a supply ramp and from EN, to 90% of target
*
* The whole macro with the sequencer as transistors (EN reaches the
* reference through the sequencer's synchroniser as PWR_ON, which also turns
* the header on). The target is the reference current of an operating point
* at full supply with the reference forced alive by .nodeset (R8), so a dead
* reference can never read as settled. One transient, four cases:
*   A  supply ramp 0 -> VDD over 10 us from t = 0, EN with the supply
*   B  EN low from 20 us to 32 us (a long power-down), then high
*   C  EN low from 42 us to 44 us (VDDA still near VDD), then high
*   D  EN low from 52 us, high at 54 us, and a 0.5 us low pulse during the
*      wait (56 us to 56.5 us)
* The reference current is the voltage across the reference's rppd over its
* value at this corner (a bench copy of that rppd with 1 V across it).
* benches/startup_post.py takes each case's time from its trigger (the ramp's
* start, or EN's last rise) to the last time the current was under 90% of
* the target, and prints the largest as t_ref_us; a case that never gets
* there prints its window's length (R9).
.include $ROOT/cells/ap_section.sp
.include $ROOT/cells/aitpass_analog.sp
.include $ROOT/cells/aitpass.sp
.include $ROOT/build/seq/aitpass_seq.sp

.param tr=10u
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vrst rst 0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd*0.1} 10u {vdd})
Ven en 0 dc {vdd} pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0 32u 0 32.002u {vdd}
+ 42u {vdd} 42.002u 0 44u 0 44.002u {vdd} 52u {vdd} 52.002u 0 54u 0 54.002u {vdd}
+ 56u {vdd} 56.002u 0 56.5u 0 56.502u {vdd})
Vclk clk 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
Iin 0 src dc 0
Rs src 0 100k
Cs src 0 2p
Cc src iin 1n
Vout iout 0 0.6
xdut vdd 0 iin iout clk rst en ready aitpass

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

* the target: a second copy of the analog part at full supply, held running
* (PWR_ON high, CLAMP low), with its reference forced alive by .nodeset (R8);
* this bench has no mismatch samples, so the copy is the same circuit
Vdd2 vdd2 0 {vdd}
Vpwr2 pwr2 0 {vdd}
Vcl2 cl2 0 0
Vout2 iout2 0 0.6
xtgt vdd2 0 iin2 iout2 pwr2 cl2 aitpass_analog
Iin2 0 iin2 0
Rin2 iin2 0 100k
.nodeset v(xtgt.pb)=0.56 v(xtgt.nb)=0.48

* Backward Euler (Gear of order 1): the stiffest-stable integration; this
* bench has no tone whose amplitude its damping could bend, and with Gear of
* order 2 ngspice stalled at clock edges (design notes, failure 10)
.options method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let target_ua = -v(xtgt.xref.ns) * i(Vrr) * 1e6
echo "target_ua = $&target_ua" > startup_meta.txt
save v(xdut.xana.xref.ns) i(Vrr) v(en) v(vdd)
* largest step 5 ns: with longer steps ngspice stalled at clock edges after
* power-up (design notes, failure 10)
tran 50n 66u 0 5n
let if_ua = -v(xdut.xana.xref.ns) * i(Vrr) * 1e6
let en_v = v(en)
let vdd_v = v(vdd)
wrdata startup.txt if_ua en_v vdd_v
.endc
.end
