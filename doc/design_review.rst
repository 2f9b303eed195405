Second review of the plan: cases that held
==========================================

Four cases were raised against the plan (``../shared/architecture.md``) by
reading it and the specification. Each held for the plan as written; each is
recorded here in brief, with what the project now does about it. The runs
that show each one are named in ``docs/review.md``.

1. Power-down current could cancel itself
-----------------------------------------

The plan's figure was the sum of the currents into the macro from VDD, IIN
and IOUT. A device leaking from VDD out through IOUT into the bench source
adds the same current to the VDD term and subtracts it from the IOUT term,
so the sum hides it. The pd bench now adds only the inward part of each pin
current to the VDD current, at both IOUT levels, and prints the larger.
IOUT's pin devices are nMOS only, so nothing on that pin sits on VDD.

2. Power-down was checked with the clock held only
--------------------------------------------------

The port table lets CLK keep running in power-down, but the plan measured
with CLK held. Clearing the flops does not stop their clock pins and inner
clock inverters from switching. The sequencer now gates CLK with EN ahead of
every flop, and the pd bench runs with CLK held and with CLK at 2 MHz and
prints the larger current.

3. The typical f0 row could pass without the extracted core
-----------------------------------------------------------

The 5% row is defined on the extracted core, but the plan's ac bench would
instantiate the schematic, and a 6% parasitic shift would go unseen. The ac
bench instantiates the blocks by name, so once the core is drawn the
configuration's layout key makes signoff simulate its extracted netlist in
the same bench. Until then the row is met on the schematic only, and the
pending list carries that as an open item.

4. Unity passband gain was held by no row
-----------------------------------------

An input array of 3/31 instead of 2/31 keeps f0 and Q and raises the gain at
f0 to 1.5; tone and wake correct themselves to their own gain, and no row
read gain_db. The project's configuration now has its own row, gain_f0: the
ac bench's gain at f0 within 1 dB of unity at the typical corner.
