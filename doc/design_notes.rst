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
could rise while the header still conducted. It now trips 0.73 to 0.95 V below
VDDH (a scratch DC sweep of its two devices, not kept), and because HDRG is
pulled up hard the gate is within 3.0 mV of VDDH when RETON starts to rise
(``switch_driver`` bench, every corner, schematic).

2.2 Regular pFETs in the switch driver leaked in retention
----------------------------------------------------------

In retention three regular pFETs of the switch driver were off with VDDH
across them (sleep inverter, header-gate detector and RETONB inverter, 3.7 um
in all). The driver drew 95.2 nA from VDDH at ff_hot and 27.9 nA at fs_hot
(``switch_driver`` bench, schematic). These devices and the pFET of the wake
detector of note 2.3 are now pfet_01v8_hvt, and the sleep and RETONB inverter
pFETs are 1.26 um wide. The driver now draws 0.089 nA at ff_hot and 0.034 nA
at fs_hot on the same bench.

2.3 The charge on VRET at wake comes from the cells
---------------------------------------------------

The retention bench reads 1.217 pC into VRET at wake with a 90.7 uA peak at
ff_hot, and 0.737 pC at sf_cold (``retention``, schematic). A scratch deck,
not kept, fed the array's VRET pins apart from the switch and put 1.217 pC
(ff_hot) and 0.734 pC (sf_cold) into the array and -0.002 pC into the
retention switch. The charge belongs to the feedback devices, whose gates sit
on VRET. As VVDD rises the channel under each conducting feedback gate
inverts, about 4.8 fC a cell, and the same charge leaves VRET again at entry.
The switches did not overlap, so the failing case of finding R17 was misread.
The retention switch itself passes -1.3 to -2.0 fC at wake at every corner
(``switch_driver``), which is RETON's falling edge coupling through its
overlap capacitance.

The interlock did depend on timing, however. The header pull-down started
once RETONB passed an nFET threshold, while RETON was still high, and was safe
only because HDRG falls over 4 to 8 ns. The pull-down is now gated by RETOFF
from a detector on RETON that is skewed low (hvt 0.42/1.0 against nFET
0.84/0.15). It trips at 0.50 to 0.65 V, while the switch with VRET on its
source starts to pass 1.3 uA only at 0.99 to 1.10 V (scratch DC sweep). At
wake RETON is below 0.8 mV when HDRG reaches 0.2 V below VDDA, and VVDD
reaches 95% of VDDA 5.5 to 10.5 ns after SLEEP falls (``switch_driver``, every
corner). The retention bench keeps printing the VRET charge at wake
(``wake_vret_charge_pc``) with no row, and the switch's own charge is held
within 0.1 pC by the row ``switch_wake_vret_charge``.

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

3.3 Regular pFETs in the periphery leaked 4 uA in retention
----------------------------------------------------------

In the park state at ff_hot the first cut drew 3.4 to 4.1 uA from VDDH, of
which 1.5 uA was the row decoder and wordline drivers, mostly the 16 output
pFETs of 4.0 um. A regular pfet_01v8 that is off with VDDH across it leaks
about 19 nA per um there, and the precharge, write-driver feed, SR latch and
output pFETs added the rest. The devices to change were chosen from the
schematics. Every custom pFET whose gate is not held low in every retention
state is now pfet_01v8_hvt: precharge and equalise, the twelve predecoder NAND
pull-ups, both row NOR pull-ups, the wordline output pFET, the write-driver
feed, and the four SR latch pFETs and output pFET of each sense amplifier.
The pFETs that stay regular are on in retention (wordline first stage, address
and data inverters behind the cleared registers, the write restore pair on
parked bitlines, the sense reset devices) or have both ends at VDD (the
StrongARM latch pFETs). The address and data registers are cleared from PARK
to WAKE, and the register and control clocks pass through kit clock-gate cells
(dlclkp) that close over the same span.

The leakage bench then measured 104.2 nA on VDDH and 107.4 nA for the whole
macro at ff_hot, against 3412 to 4098 nA before, and 0.30 nA at sf_cold
(``signoff sim ... leakage``, schematic, before the switch driver change of
note 2.2). Read access at ss_cold rose from 3.05 to 3.21 ns at 0 C and was
3.13 ns at 70 C (``access``), active power at tt fell from 0.229 to 0.226 mW
(``active``), and the retention bench at ss_cold still read 0 bit errors with
the first read 62.9 ns after the wake request (``retention``).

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

5.5 Periphery leakage followed the power-up state of the output latches
-----------------------------------------------------------------------

The first leakage bench wrote the checkerboard but never read, so the SR
latches of the sense amplifiers kept whatever state the initial transient gave
them. Two sign-off runs whose netlists differed only in the order of the VRET
feed elements gave 3409 and 4098 nA of VDDH current at ff_hot. The bench now
reads word 0 on the retention request edge, fails unless that read returns
its word, and then holds every input pin at one, the opposite of that access,
through the hold.

5.6 Sixteen write cycles took half of the leakage run
-----------------------------------------------------

The leakage figure needs the cells in retention, not the writes that put the
data there, and the retention bench already writes and reads the
checkerboard. The leakage bench now sets the checkerboard by initial
conditions on every storage node, reads one word to check it, and enters
retention at the sixth clock edge. One run at ff_hot fell from 4.5 to 2.4 CPU
minutes and one at sf_cold took 2.8 minutes. Initial conditions cannot shorten
the settling of the PD1-PD2 nodes, which are at the cell supply until entry,
so the 400 us hold stays. At sf_cold two successive 1 us averages first agree
within 2% after 127 us.

6 Layout
========

The cell is 7.00 by 2.46 um. Each half has its n chain (AX, PD1, PD2) and its
p chain (PU, FB) with every gate horizontal, and the p chains share the
central n-well on VVDD. Rows are flipped in turn and columns mirrored, so
neighbours share bitline contacts, n-taps, the VSS row and the wells. The core
places 16 by 16 cells inside a ring of floating dummy poly, with the header
(eight 2.5/0.15 hvt fingers in an n-well on VDDA) and the retention switch
along the top edge. Figures in this section come from ``signoff run`` on
``signoff/ulvr_cell.toml`` and ``signoff/ulvr_core.toml`` and from
``signoff sim`` on the models configuration, extracted unless stated.

6.1 Mirror-image wires cross on the axis
----------------------------------------

The cross-coupling of the two halves cannot be drawn as mirror images in one
layer, since the two wires would cross on the cell's axis. Q runs straight in
li1 to the gate contact of the right inverter and QB passes below it on a
lower li1 track. The devices and their surroundings stay mirror images, and
only this wiring differs between the halves.

6.2 Magic read the cell at twice its size
-----------------------------------------

The kit's magicrc sets ``snap lambda``, so box values were taken in 10 nm
units instead of the 5 nm grid, and the first extraction found every device
doubled (AX at 0.84/0.50). Both scripts now set ``units internal`` and
``snap internal`` before drawing.

6.3 Overlapping p-taps put PSDM on the next row's n-diffusion
-------------------------------------------------------------

Each cell's p-tap first reached into the flipped row above, and the core's
DRC found 512 nsdm/psdm overlaps in KLayout's deck with Magic contact and
spacing errors. Each cell now owns its tap up to its own edge and the two
rows' taps abut, which with the butting tap length (0.29 um) and the tap
contact spacing sets the height to 2.46 um. The n chains also moved 0.05 um
in from the column edge, because the PSDM of mirrored columns stood 0.35 um
apart against the 0.38 um rule.

6.4 The core's cold-corner leakage has not settled in 4 us
----------------------------------------------------------

The core bench starts with the cells set by initial conditions and judges
the last 1 us window. Two successive windows agree within 2% at ff_hot,
fs_hot and tt, but not at sf_cold (2.8%) or ss_cold (28%, below 1 pA), where
the currents are femtoamperes. The cold figures are therefore settling
current above the steady state, and the row still holds there with a wide
margin. The judged corner, ff_hot, reads 3.159 nA for the array and both
switches (against 3.22 nA on the schematic macro bench).
