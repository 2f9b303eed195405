* idd: active supply current, running, no tone
* mean VDD current over the last 2 us of a 23 us run (RUN from about 17.8 us)
.include $ROOT/cells/aitpass_analog.sp
.include $ROOT/cells/aitpass.sp
.include $ROOT/build/seq/aitpass_seq.sp

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
Vrst rst 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ven en 0 pwl(0 0 0.5u 0 0.502u {vdd})
Iin 0 src dc 0
* Rs returns to 0.6 V, near IIN's level: to AC the same as to ground (R18)
Rs src sb 100k
Vsb sb 0 0.6
Cs src 0 2p
Cc src iin 1n
Vm iout iouts 0
Vout iouts 0 0.6
xdut vdd 0 iin iout clk rst en ready aitpass

* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V;
* the reference current is the voltage across the real one over its value
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

* a tighter truncation-error test: with the default (trtol 7) the step taken
* at a clock edge left a point Newton could not leave (R18)
.options trtol=1
.control
set num_threads=1
save i(Vdd) v(ready) v(xdut.xana.xref.ns) i(Vrr)
tran 5n 23u 0 5n
let idd = -i(Vdd)
meas tran iavg avg idd from=21u to=23u
meas tran rdy find v(ready) at=23u
let if_t = -v(xdut.xana.xref.ns) * i(Vrr) * 1e6
* the running reference current, at the end of the run
let if_ua = if_t[length(if_t)-1]
if if_ua lt 2.5
  echo "reference current $&if_ua uA is under half its design value"
  quit 1
end
if rdy lt 0.6
  echo "the sequencer never reached RUN"
  quit 1
end
let i_active_ua = iavg*1e6
print if_ua
print i_active_ua
.endc
.end
