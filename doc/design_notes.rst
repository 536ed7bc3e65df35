===========================
ULVR16X16 design notes
===========================

Each note records a design failure met while the macro was built, with its
cause and its fix. Every figure is from the schematic; nothing is extracted
yet. Figures in sections 1 to 4 come from the block benches named in each note
(``cell_vtc``, ``qsnm_ret``, ``qsnm_read``, ``switch_driver``, ``sense``,
``control`` and the ``periphery_*`` decks) run with ``signoff sim``. A
single-device current quoted in section 1 comes from a scratch DC sweep that is
not kept in the project. Figures in section 5 come from the macro benches
(``retention``, ``leakage``) at the corners named.

1 Cell
======

1.1 The planned cell does not hold data in retention
----------------------------------------------------

With pfet_01v8_lvt pull-ups of 0.42/0.35 the cell was not bistable on 0.38 V
at tt, ff_hot and fs_hot. At tt the two storage nodes stood only 89 mV apart
once the initial state was released. The lvt pull-up with zero gate bias
leaks 1.0 nA at tt, 79 nA at ff_hot and 196 nA at fs_hot, while the
nfet_01v8 pull-down carries only 0.8 to 1.6 nA with 0.38 V on its gate. In
this kit fs is the slow-n, fast-p corner, and the lvt threshold moves by about
0.155 V there. The pull-ups are now regular pfet_01v8 of 0.42/0.25. This
departs from the cell description of the specification, which names
pfet_01v8_lvt at L 0.35 for the pull-ups; the feedback devices keep that
device.

1.2 No hysteresis in this topology
----------------------------------

The transfer-curve bench (``benches/cell_vtc.sp``) finds at most 0.006 mV of
hysteresis at any corner, in retention and at VDDH. The feedback device runs
from the output to the PD1-PD2 node, so every current that the pull-up sends
into the output reaches ground through PD2. The feedback then shifts the trip
point but adds no regeneration of its own. A real Schmitt mode would need the
PD1-PD2 node fed from VVDD under control of the output. The feedback device is
kept because it still raises the worst retention QSNM (96.8 mV at sf_cold
against 82.3 mV without it at fs_hot). The plan's fallback, the feedback gate
on VSS, gives 84.8 mV at sf_cold and was not taken.

1.3 PD1 at minimum length is weak below threshold
-------------------------------------------------

At L 0.15 the nfet_01v8 threshold is 0.77 V against 0.67 V at L 0.30 (reverse
short-channel effect), so the minimum-length PD1 conducted less in
retention. PD1 is now 0.84/0.30 and PD2 0.84/0.50.

1.4 A fast noise ramp overstates QSNM
-------------------------------------

With a 40 ms retention ramp, sf_cold read 118 mV where the quasi-static value
at that sizing was 45 mV, and the read margin read about 50 mV high with a
200 ns ramp. The storage nodes move on picoamperes and slow down near the
flip. The QSNM benches now ramp over 2000 s (retention) and 100 us (read) of
simulated time with a fixed step count, and halving the rate moves the result
by 0.05 mV or less.

1.5 Long PWL ramps lost their breakpoints
-----------------------------------------

The QSNM deck first printed PWL times with six significant digits, which
merged neighbouring breakpoints on the long ramps and cut runs short. Times
are now written with twelve digits.

2 Power switches
================

2.1 Switch-driver detector tripped on the wrong side
----------------------------------------------------

The first header-gate detector tripped about 0.6 V above ground, so RETON
could rise while the header still conducted. It now trips 0.6 to 0.9 V below
VDDH, and because HDRG is pulled up hard the gate is within 7 mV of VDDH when
RETON starts to rise (``benches/switch_driver.sp``, every corner).

3 Periphery
===========

3.1 The SR latch biased the sense amplifier
-------------------------------------------

With the set and reset inputs at the top of the NAND stacks, the latch nodes of
the StrongARM stage saw a load that depended on the stored Q, and a 30 mV split
resolved the wrong way at tt. The SN and RN transistors now sit at the bottom
of the NAND stacks, so both sides see the same load.

3.2 A coarse time step resolved small splits the wrong way
----------------------------------------------------------

With a 50 ps maximum step the latch resolved splits of 10 and 30 mV the wrong
way at ff_hot, and resolved them correctly at 5 to 20 ps. The sense-amplifier
design bench runs at 5 ps, the column bench at 20 ps and the other periphery
benches at 10 ps.

3.3 Wordline drivers dominate the periphery leakage
---------------------------------------------------

In the park state at ff_hot the periphery draws about 3.5 uA from VDDH, of
which 1.5 uA is the row decoder and wordline drivers, mostly the 16 output
pFETs of 4.0 um. This is an open item, not a fixed one. A trial with the output
pFET as pfet_01v8_hvt cut the row part to 228 nA and slowed the wordline rise at
ss_cold from 170 to 237 ps (10 to 90%).

4 Timing control and sequencer
==============================

4.1 Back-to-back accesses opened the old row
--------------------------------------------

With a plain EN register and WLEN formed from it and CLK, a second access in
the next cycle opened the wordline of the old address at the clock edge until
the address registers updated. The EN and WE registers are now cleared after
each falling edge of CLK, so WLEN starts from the register's own rising edge
together with the new address.

4.2 SAE came too early for the real wordline
--------------------------------------------

In the first cut the wordline rose 2.04 ns after CLK at ss_cold and SAE only
0.29 ns later. The timing logic now has a lightly loaded clock buffer of its
own, WLEN is a nand4 with an inv_4, and the SAE delay chain starts from WLEN.
The wordline now rises 1.73 ns after CLK at ss_cold and SAE follows 0.85 ns
later.

4.3 Delay cells that do not slow down at ss
-------------------------------------------

dlygate4sd3_1 was faster at ss_cold (0.37 ns) than at tt (0.43 ns). The delay
chains use clkdlybuf4s50 and buf cells, whose delay scales like the rest of
the logic.

4.4 Tie cell taken for an open input
------------------------------------

Yosys JSON gives pin directions only for connected pins, so the unused LO
output of the tie cell looked like an unconnected input to
``scripts/gate_spice.py``. Directions are now read from the library cells.

4.5 Reset not seen at time zero in Icarus
-----------------------------------------

With rstn low from time zero there is no falling edge, and the outputs stayed
unknown until the first clock. The sequencer benches assert reset just after
time zero.

5 Macro benches
===============

5.1 Macro transient too slow for the CI budget
----------------------------------------------

The first retention run at tt used ngspice's default sparse solver and took
about 1 s of CPU for each nanosecond of active simulation, which put one
corner near 30 CPU minutes. KLU cuts the matrix time by a factor of about
ten, and the macro decks select it.

5.2 Leakage at the cold corners settles for hundreds of microseconds
--------------------------------------------------------------------

After entry the high-side PD1-PD2 nodes creep down towards the storage node
through the subthreshold current of the feedback device, and the charge flows
into VRET. At ss_cold the sum of the rail currents still fell by 3.5% a
microsecond after 80 us of hold, and at sf_cold the VRET current changed sign
(from sinking to sourcing) only after about 195 us, while at ff_hot it settled
within 2 us. The leakage bench holds retention for 400 us with the clock
stopped, so that the rule of two successive 1 us averages within 2% can be met
at every corner.

5.3 Trapezoidal integration rang on the supply currents
-------------------------------------------------------

With 200 ns steps in the hold, the trapezoidal rule made the VDDH and VDDA
currents alternate in sign from one point to the next (about 79 uA at
ss_cold), and their window averages gave 2.8 uA of periphery current where
Gear integration gives 0.3 nA. The leakage bench uses Gear integration.

5.4 Parallel macro runs ran out of memory
-----------------------------------------

A macro run holds about 3.1 GB in ngspice, almost all of it the SKY130 device
instances, and eight of them at once on a 24 GB machine were killed by the
kernel. The Makefile passes signoff a run count that fits both the cores and
the memory (3.6 GB a run).

5.5 Periphery leakage follows the power-up state of the output latches
----------------------------------------------------------------------

The leakage bench writes the checkerboard but never reads, so the SR latches
of the sense amplifiers keep whatever state the initial transient gave them.
Two sign-off runs whose netlists differed only in the order of the VRET feed
elements gave 3409 and 4098 nA of VDDH current at ff_hot, each steady over the
whole 400 us hold, while the array and switch figure stayed at 3.223 nA. The
row macro_retention_leakage is pending, and this spread is recorded with it.
No fix is made yet. The bench should set the output latches by a read before
entry.
