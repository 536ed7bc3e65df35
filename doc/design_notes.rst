===========================
ULVR16X16 design notes
===========================

Each note records a design failure met while the macro was built, with its
cause and its fix. Figures in sections 1 to 4 come from the block benches
named in each note (``cell_vtc``, ``qsnm_ret``, ``qsnm_read``,
``switch_driver``, ``sense``, ``control`` and the ``periphery_*`` decks) run
with ``signoff sim`` on the schematic, unless a note says otherwise. A
single-device current quoted in section 1 comes from a scratch DC sweep that
is not kept in the project. Figures in section 5 come from the macro benches
(``retention``, ``leakage``) at the corners named, on the schematic until the
core was drawn and on the extracted core after it, as each note says. Section
6 holds the layout, with extracted figures, and section 7 the crossings.
Section 8 covers the Python model (``model`` bench, extracted cell and core),
section 9 the sequencer's logic bench and flow, section 10 the benches
behind the datasheet plots, section 11 the drawn periphery and bank,
section 12 the standard-cell blocks through the stock OpenROAD flow, and
section 13 the macro's top layout.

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

The cell with pfet_01v8_lvt pull-ups of 0.42/0.35 was run again on the cell
benches at the sizes of the current schematic (``make pullup`` and
``signoff sim benches/cellmode/variant_lvt_pullup.toml qsnm_ret cell_leakage
--corner tt,ff_hot,fs_hot``, schematic). Released from a full split, it keeps
no state at ff_hot or at fs_hot, on 0.38 V or on 0.42 V, and ``qsnm_ret``
cannot set a state at either corner. On 0.42 V, 256 such cells draw 6853 nA
from the retention rail at ff_hot and 2256 nA at fs_hot, against 3.1 nA and
6.7 nA for the landed cell. That is less than the 18 to 47 uA that the
one-device currents suggest, because with the state lost both outputs sit
within 20 mV of the rail and no pull-up has the whole rail across it. At tt the
lvt cell keeps a 395 mV split on 0.42 V but only 183 mV on 0.38 V, and 256
cells draw 265 nA.

1.2 No hysteresis from a feedback device with a fixed gate
----------------------------------------------------------

With its input held, a half cell has two free nodes, the output and the
PD1-PD2 node. Every gate sits on the input or on a rail, so each device is a
two-terminal element whose current rises with the voltage of the node that it
leaves and falls with the voltage of the node that it enters. A device between
the two nodes adds the same conductance to the diagonal of the Jacobian of the
node currents as it takes from the other entry of that column, and a device to
a rail adds to the diagonal alone. The Jacobian is therefore column diagonally
dominant with a positive diagonal, its determinant is positive at every bias,
and the output is a single-valued function of the input. The transfer curve
cannot fold, wherever the fixed-gate device sits. A feedback gate on the half
cell's own output changes nothing either, because the feedback device runs
from that output to the PD1-PD2 node, and a gate tied to one of its own
terminals leaves it a two-terminal element. Hysteresis needs a device whose
gate sits on the output while its channel feeds the other node, as the
feedback nFET of a classic Schmitt trigger does. Its transconductance then
enters the output's column without adding to the diagonal.

Three cells were run through the cell benches with ``make cellmode``
(schematic netlists at the sizes of ``xschem/ulvr_cell.sch``, AX 0.42/0.35).
The cell without a feedback device and a cell with an added Schmitt nFET
(nfet_01v8 0.42/0.15 from VVDD to the PD1-PD2 node, gate on the output) were
run beside them for comparison. The table below gives the figures. Hysteresis
is the largest magnitude from ``cell_vtc`` over the five corners at 0.38 V and
over ss_cold, sf_cold and fs_hot at 1.62 V. QSNM is from ``qsnm_ret`` on
0.38 V and ``qsnm_read`` at 1.62 V, and leakage from ``cell_leakage`` at
ff_hot on 0.42 V for 256 cells.

==============================  ==========  ==========  ===============  ===============  =======
cell                            hysteresis  hysteresis  retention QSNM   read QSNM        leakage
                                0.38 V      1.62 V      sf_cold, fs_hot  sf_cold, fs_hot  ff_hot
                                (mV)        (mV)        (mV)             (mV)             (nA)
==============================  ==========  ==========  ===============  ===============  =======
landed, feedback gate on VRET   0.011       0.013       97.9, 98.2       208.0, 302.7     3.11
feedback gate on VSS            0.010       0.003       85.5, 101.3      208.0, 306.2     3.11
feedback gate on own output     0.005       0.0001      91.7, 101.3      221.8, 322.8     3.11
no feedback device              0.010       0.0003      98.0, 82.3       221.5, 327.6     2.76
Schmitt nFET added              27.0        96.9        113.0, 98.2      208.5, 302.9     3.42
==============================  ==========  ==========  ===============  ===============  =======

The three fixed-gate attempts agree with the analysis. The gate on the output
gains no hysteresis and departs from the specification's fixed gate bias, so
it is not kept. Over the five corners the worst retention QSNM is 97.9 mV for
the landed cell, 85.5 mV with the gate on VSS and 91.7 mV with the gate on the
output (all at sf_cold), and 82.3 mV with no feedback device (fs_hot). The
landed cell meets every row with the best of these and is kept. Its feedback
device earns its place at fs_hot, where it lifts the margin from 82.3 to
98.2 mV, and costs 0.2 mV at sf_cold.

The Schmitt nFET shows that the bench finds hysteresis where it exists
(27.0 mV at 0.38 V and 96.9 mV at 1.62 V, both at sf_cold). Even so it leaves
the worst retention QSNM at 98.2 mV at fs_hot, where the feedback pFET
already holds the PD1-PD2 node. In the held state none of these devices
carries a current of its own, so the leakage hardly moves between them.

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

1.6 The transfer-curve bench carried its own copy of the half cell
------------------------------------------------------------------

``benches/cell_vtc.sp`` held a hand-copied half cell, so it could neither
follow the schematic or the drawn cell nor take a variant. It now forces QB of
the library's ``ulvr_cell`` and reads Q, with the right half as the load. QB
is driven through 10 ohm. Through 1 kohm the right half closes the latch loop
around the source, and the bench read 45.2 mV of hysteresis at 1.62 V at
sf_cold (13.8 mV at tt) on the landed cell, which has none. On the same cell
the new bench agrees with the old one within 0.01 mV on the retention trip
points and within 3.4 mV on the active ones at every corner.

1.7 Mismatch at the worst corners
---------------------------------

The nominal retention QSNM is lowest at sf_cold and fs_hot, and the read is
slowest at ss_cold. The project's rows retention_qsnm_mismatch_worst and
read_mismatch_worst repeat the two mismatch runs there with the same seeds.
Over 50 samples on 0.38 V the extracted cell keeps at least 57.2 mV at sf_cold
(sample 25) and 80.9 mV at fs_hot, against 126.1 mV at tt (``qsnm_ret``,
extracted cell). In the worst sample the two stored states differ by 40 mV
(97.0 and 57.2 mV), so the tail comes from the imbalance between the halves,
and the PD1-PD2 node of the weak side holds at 360 mV.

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
not kept, fed the array's VRET pins apart from the switch: 1.217 pC (ff_hot)
and 0.734 pC (sf_cold) came from the array's pins and -0.002 pC from the
retention switch. The charge belongs to the feedback devices, whose gates sit
on VRET. As VVDD rises the channel under each conducting feedback gate
inverts, about 4.8 fC a cell. The switches did not overlap, so the failing
case of finding R17 was misread. The retention switch itself passes -1.3 to
-2.0 fC at wake at every corner (``switch_driver``), which is RETON's falling
edge coupling through its overlap capacitance.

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
-----------------------------------------------------------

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
the first read 62.9 ns after the wake request (``retention``). After the switch
driver change of note 2.2, on the extracted core, the whole macro draws
12.1 nA at ff_hot and 10.2 nA at fs_hot, of which VDDH carries 9.1 and
3.7 nA (``leakage`` in the sign-off run).

3.4 A zero error count carries no spread
----------------------------------------

The column bench printed its read error count, which is 0 in every mismatch
sample, so a row over the samples saw no spread. It now also prints
``bitline_split_mv``, the smallest BL-BLB split at SAE over its two reads. A
measure that finds nothing leaves the split at -1000 mV, so a broken run
fails its row. The project's row read_split holds it to 120 mV, the split
that the read access budget assumes at SAE.

Over the 30 samples of each mismatch run (``sense`` after the change to hvt
periphery pFETs, extracted cell and schematic periphery) no read fails. The
least split at SAE is 597 mV at tt (sample 22), 638 mV at ss_cold and 857 mV
at sf_cold, and the slowest CLK to Q in the column bench is 2.86 ns at
ss_cold.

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
retention at the sixth clock edge. One run at ff_hot on the schematic core
fell from 4.5 to 2.4 CPU minutes and one at sf_cold took 2.8 minutes. Initial conditions cannot shorten
the settling of the PD1-PD2 nodes, which are at the cell supply until entry,
so the 400 us hold stays. At sf_cold two successive 1 us averages first agree
within 2% after 127 us.

5.7 Retention current with the clock left running
-------------------------------------------------

The 200 nA figure holds with CLK stopped. With CLK left running at 50 MHz
through retention, the register and control clocks stay closed by their
clock-gate cells, and the whole macro drew 3870 nA at ff_hot (VDDH 3867 nA,
array and switches 3.16 nA), from ``make clockrun``, the leakage bench with
5 us of clocked hold on the extracted core before the access-device change of
note 6.5. That current is the sequencer's flip-flops, the clock-gate latches
and the clock pin's own load, about 0.15 pJ a cycle, against about 31 uA
estimated for ungated registers.

6 Layout
========

The cell is 7.00 by 2.535 um. Each half has its n chain (AX, PD1, PD2) and its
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
contact spacing set the height to 2.46 um, before note 6.5 added 0.075 um.
The n chains also moved 0.05 um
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

6.5 The access device drained the high node in one mismatch sample
-------------------------------------------------------------------

In retention the wordline is held low and the bitlines are parked at 0 V, so
AX leaks from the high storage node into the bitline. With AX at 0.42/0.25 a
low-threshold draw on AX took the retention QSNM of the extracted cell at
sf_cold to 18.4 mV in one of 50 fixed-seed samples, against the 40 mV row at
that corner. The extracted netlist with single devices resized
(``signoff sim`` on a scratch configuration, not kept) showed the cause.
Longer or wider PU, FB, PD1 or PD2 left that sample at 18.4 mV, while AX at
L 0.30 gave 34.0 mV and at L 0.35 gave 46.7 mV. Both access devices are now
nfet_01v8 0.42/0.35, which also raises the read QSNM.

There was no room for 0.1 um more poly between the bitline contact and the
storage-node contact, so everything above AX moved up 0.075 um, the
poly-to-diffusion spacing between the AX end cap and the wider PD1
diffusion. The cell grew from 2.46 to 2.535 um. On the redrawn extracted cell
the retention QSNM at sf_cold is 97.8 mV nominal and 57.2 mV least over 50
samples, and at fs_hot 98.2 and 80.9 mV. The read QSNM at 1.62 V is 210.7 mV
at sf_cold (162.9 mV before) and 303.6 mV at fs_hot. Device numbering changed
with the layout, so sample N is not the same draw before and after.

7 Crossings
===========

Before the corners count as closed, each block's shortest bench was run once
at the crossings of the ranges with ``make crossings``
(``benches/crossings/crossings.toml``, outside CI, drawn cell extracted,
everything else schematic). Slow process meets the high supply and cold, fast
process the low supply and hot, sf is taken hot and fs cold at 1.62 V, and
each is run with VRET at 0.38 V and 0.42 V. Passives sit at the end opposite
the transistors (low at ss, high at ff) and at their typical values for sf and
fs, as in the locked corners. Of these benches only ``switch_driver`` holds a
kit passive (the MIM capacitor that stands in for the array on VVDD).

Every block works at every crossing, and every row that these benches carry
is met. The cell figures are given first. The retention half of ``cell_vtc``
always runs on 0.38 V, so its trip point does not follow VRET.

==================  ==============  =========  ===========  ==========  ===========  ==========
corner              retention QSNM  read QSNM  hysteresis   hysteresis  trip, 0.38   trip, VDDH
                    on VRET (mV)    (mV)       0.38 V (mV)  VDDH (mV)   V (mV)       (mV)
==================  ==============  =========  ===========  ==========  ===========  ==========
ss_cold_1v98_ret38  145.6           306.5      0.013        0.002       175.1        844.2
ss_cold_1v98_ret42  165.6           306.5      0.013        0.016       175.1        845.6
ff_hot_1v62_ret38   133.0           230.8      0.001        0.001       208.8        698.1
ff_hot_1v62_ret42   153.2           230.8      0.001        0.000       208.8        705.7
sf_hot_1v62_ret38   122.3           198.5      0.001        0.008       138.8        657.4
sf_hot_1v62_ret42   143.9           198.5      0.001        0.017       138.8        658.1
fs_cold_1v62_ret38  112.8           319.7      0.002        0.001       244.5        739.5
fs_cold_1v62_ret42  132.3           319.1      0.002        0.004       244.5        741.9
==================  ==============  =========  ===========  ==========  ===========  ==========

The lowest retention QSNM at a crossing is 112.8 mV (fs_cold on 0.38 V), above
the 97.8 mV of the locked corners. The read QSNM is lowest at sf_hot,
198.5 mV, which is below the 210.7 mV of sf_cold (extracted cell,
``qsnm_read``), so the worst read corner lies outside the locked set. It meets the 120 mV row by 78 mV and is recorded
here.

The table below gives the power-switch figures.

==================  ===========  =======  =====  =====  =====  ======  =======  =======  =====  ======
corner              charge into  header   entry  wake   VVDD   VRET    VDDA to  inrush   VVDD   VDDH
                    VRET at      gate at  dead   dead   after  peak    VRET     (mA)     wake   in
                    wake (pC)    RETON    (ns)   (ns)   wake   (mV)    (uA)              (ns)   reten-
                                 (mV)                   (%)                                     tion
                                                                                                (nA)
==================  ===========  =======  =====  =====  =====  ======  =======  =======  =====  ======
ss_cold_1v98_ret38  -0.0018      1.04     0.229  0.690  100    382.6   1.09     1.53     6.35   0.028
ss_cold_1v98_ret42  -0.0018      1.04     0.229  0.690  100    422.5   1.04     1.51     6.30   0.028
ff_hot_1v62_ret38   -0.0015      1.67     0.234  0.917  100    382.0   0.58     1.06     8.35   0.054
ff_hot_1v62_ret42   -0.0014      1.67     0.234  0.917  100    421.9   0.53     1.04     8.26   0.054
sf_hot_1v62_ret38   -0.0014      0.96     0.285  1.028  100    381.9   0.70     0.90     9.10   0.042
sf_hot_1v62_ret42   -0.0014      0.96     0.285  1.028  100    421.7   0.64     0.88     9.01   0.042
fs_cold_1v62_ret38  -0.0013      0.84     0.286  1.040  100    381.6   0.47     1.08     8.22   0.014
fs_cold_1v62_ret42  -0.0013      0.84     0.286  1.040  100    421.5   0.41     1.06     8.15   0.014
==================  ===========  =======  =====  =====  =====  ======  =======  =======  =====  ======

The table below gives the column read figures (one read of each value, no
mismatch). The access time runs from CLK to Q in the column bench, slower of
the two reads.

==================  ===========  ==================  ===========  ===========
corner              read errors  least split at SAE  CLK to SAE   CLK to Q
                                 (mV)                (ns)         (ns)
==================  ===========  ==================  ===========  ===========
ss_cold_1v98_ret38  0            735                 1.40         1.71
ss_cold_1v98_ret42  0            735                 1.40         1.71
ff_hot_1v62_ret38   0            564                 1.55         1.88
ff_hot_1v62_ret42   0            564                 1.55         1.88
sf_hot_1v62_ret38   0            723                 1.91         2.30
sf_hot_1v62_ret42   0            723                 1.91         2.30
fs_cold_1v62_ret38  0            547                 1.73         2.13
fs_cold_1v62_ret42  0            547                 1.73         2.13
==================  ===========  ==================  ===========  ===========

7.1 Crossings on the drawn blocks
---------------------------------

After the bank was drawn, ``make crossings`` ran again with the cell, row
slice, predecoder, column slice, switch driver, header, retention switch and
bank extracted (``benches/crossings/crossings.toml``, standard cells as
schematics), and with the row slice, predecoder and bank benches added. Every
block works at every crossing. The figures of the cell are those of the
table above. The new and changed figures are given below, each the worse of
the two VRET levels.

==================  ========  ==========  =========  ==============  ============  ==========
corner              wordline  predecode   read       least split at  CLK to Q,     bank
                    rise      delay (ns)  errors     SAE (mV)        column bench  leakage
                    (ns)                                             (ns)          (nA)
==================  ========  ==========  =========  ==============  ============  ==========
ss_cold_1v98        0.205     0.221       0          1130            1.96          1.05
ff_hot_1v62         0.210     0.243       0          908             2.13          7.49
sf_hot_1v62         0.259     0.288       0          1037            2.62          3.51
fs_cold_1v62        0.245     0.258       0          844             2.43          0.156
==================  ========  ==========  =========  ==============  ============  ==========

The switch driver on its extracted layout brings VVDD to 100% of VDDA one
cycle after wake at every crossing, passes under 1 fC through the retention
switch at wake and holds the header gate within 6 mV of VDDA when RETON rises.
Every crossing figure lies inside the limits of the rows at the locked
corners, and the worst wordline rise and predecode delay stay at ss_cold
(0.332 and 0.349 ns).

8 Model
=======

8.1 The model's header leaked 40% less than the drawn one
----------------------------------------------------------

The first model took its VDDA current from the header schematic, one
pfet_01v8_hvt of 20 um in eight fingers (``nf=8``), and missed the drawn core's
VDDA current by 14 to 26% (26.5% at fs_hot). The drawn header extracts as
eight devices of 2.5 um, and ngspice gives eight such devices 61% more
subthreshold current than one device of ``W=20 nf=8`` at fs_hot (41.9 against
26.1 pA, scratch DC run with both forms side by side, not kept). The
junction areas are not the cause, since zeroing them changed neither figure
by more than 1%. The header schematic now holds eight separate 2.5/0.15
fingers as drawn, LVS of ``signoff/ulvr_core.toml`` still matches, and the
VDDA error is 0.3 to 5.4% at every corner. The rows ``model_vdda_agreement``
and ``model_vret_agreement`` now hold each rail to 20%, because the sum of
magnitudes hides a header slip. With a regular-threshold header the header
current only displaces VRET current within the VVDD balance, so at sf_cold
the sum moved by 2% while VDDA moved by a factor of 170 (one ``nf=8``
regular device in a scratch copy of the schematic).

8.2 The core's current at ss_cold lies at the solver's resolution
-----------------------------------------------------------------

At ss_cold the whole core draws about 3.5 pA, 14 fA a cell. The core deck
fed through the bench's 10 ohm and 1 nF gave 2.5 pA in a 4 us run with
100 ns steps, 3.9 pA in a 40 us run with 500 ns steps, and 1.3 pA as an
operating point with the same state set by ``.nodeset``. Tighter tolerances
(``abstol=1e-18`` with ``reltol=1e-6`` or less) sent the operating point
through gmin stepping and gave 153 pA, and in the one such run whose nodes
were printed every storage node sat at 0.18 V, so the states were lost. Fed straight from its sources, as
the block runs are, the core gave 3.0 to 3.3 pA in 4 us and rose to 4.0 pA
in 40 us. The model's core run therefore takes VDDA and VRET straight from
their sources, starts every cell at the settled levels of the block cells,
and judges the last of two 1 us windows. It reads 3.34 pA at ss_cold against
3.50 pA from the model (4.7% on VRET). The spread of the runs above, about
30%, is the honest uncertainty of the transistor figure at that corner. Every
other corner draws at least 33 pA and agrees within 2.1%.

8.3 Block cells settle slower than the core's .ic suggests
----------------------------------------------------------

The model's cells are held 20 ms before their current is read, because the
high-side PD1-PD2 node moves on femtoamperes at ss_cold and sf_cold. The two
last quarter windows agree within 0.02% at every corner. The core run then
starts at those node levels (``core_initial``), so it needs no long hold of
its own.

9 Sequencer logic bench and flow
================================

9.1 Reset in RETAIN skipped WAKE
--------------------------------

The sequencer reset its state register to ACTIVE, so a reset that arrived in
RETAIN dropped SLEEP and raised RDY at the same instant. The logic bench
asserts RSTN 5 ns before an edge in RETAIN with RET held high, and found RDY
high at the next edge while VVDD was still about 6 ns from settled (7.08 ns
from SLEEP's fall to 95% at tt, 10.6 ns at ss_cold, ``switch_driver``). An
access accepted there would be lost. The state register now resets into
WAKE, which holds RDY low and the park on through reset, turns the header on
and leaves for ACTIVE one edge after release. The macro benches still read
the first word on the same edge as before, because the first access follows
three idle edges after reset (``retention`` at tt: first read 61.6 ns, no
bit errors).

9.2 The macro model missed its own supply changes
-------------------------------------------------

The first behavioural model waited inside its VVDD block for the settling
and floating timers, so it missed changes that came during the wait and
reported VVDD floating after every entry. Each change now starts its timer
in a process of its own, tagged with a change count. The VVDD state was also
first decoded on the header being on, while the driver signal is
``header_off``, so every active cycle read as overlap. The table now decodes
``{header_off, reton}``.

9.3 Icarus quirks in the logic bench
------------------------------------

A 16-bit data value XORed with an ``int`` made a 38-bit right-hand side, and
the assignment to ``{en, we, a, d}`` dropped the top bits, so EN never rose
in the refused-write case. The value is now cast to 16 bits. In Icarus 13
``$isunknown`` on a concatenation returned 1 with every bit known, so the
benches test each bit against 0 and 1 instead.

9.4 What the logic bench does not see
-------------------------------------

Skipping WAKE, skipping PARK and releasing the park in WAKE are caught only
by the bench's checks of the state table. The macro model loses no data in
those cases at 50 MHz, because the first access edge still comes 40 ns after
SLEEP falls. Going from PARK straight to RETAIN is not caught at all, because
SLEEP and RETAIN drive the same three outputs. The model's rule for
overlapping switches never fires with the present driver, since the driver's
interlock is modelled. It stays as a guard in case the driver changes.

9.5 Flow
--------

The router leaves its DRC report empty when routing is clean, so an empty
report alone could hide a failed step. ``ulvr.flow`` takes the count from the
report and requires the route log to agree and to record the end of routing.
Two drivers had no parasitics, the clock tree's dummy load cell and the
unused LO output of a tie cell, and neither drives a load. The timing script
counts only unannotated drivers that have a load, and any such driver fails
the run. The flow works out the synthesis clock period with a pattern that
takes ``-period $name`` literally, so the constraints set ``clk_period`` to a
number first. Run from the flow's own folder the flow writes scratch files
there, so it runs with ``make -f`` from the run folder with WORK_HOME under
it. Hold repair added eight delay cells for the 0.3 ns output hold and the
reset synchroniser paths.

9.6 Reset parked the bitlines under an open wordline
----------------------------------------------------

The fix of note 9.1 made the reset land in WAKE, whose PARK bit is set, so
RSTN raised PARK asynchronously. An access accepted at the last edge can
still have its wordline open at that moment. The park devices empty a
bitline in about 0.2 ns, while the wordline falls only after the control and
decoder stages, so the open row sees both bitlines low. Two review runs on
the extracted bank at VDDH read every word back after such a reset, because
the window is short there, but it grows at a lower periphery supply. The
logic bench now asserts RSTN 1.5 ns after an accepted read and write in
ACTIVE, after a write sampled on the RET edge in DRAIN, and in PARK, SLEEP,
RETAIN and WAKE, and flags every rise of PARK away from a clock edge. Against
the WAKE reset it found 116 failures and the model lost its data at the
reads and writes in flight. The reset now lands in a state of its own,
RESET (RDY, PARK and SLEEP low), which leaves for ACTIVE at the first edge
after release. PARK therefore rises only at an edge, the access in flight
completes, and the header turns on at once as before. A reset from PARK,
SLEEP, RETAIN or WAKE drops PARK for the reset, which starts the precharge
while the wordlines stay low, because no access is accepted while RDY is
low. The planted fault ``tests/faults/sequencer_reset_parks.patch``
restores the WAKE reset.

10 Datasheet benches
====================

10.1 A global well net is lost in the QSNM deck
-----------------------------------------------

The VDDH-well variant first tied its pFET bodies to a ``.global vddh`` net.
``ulvr.qsnm`` copies only the ``.subckt`` into its own deck, so the line was
lost and the wells would have floated with no error. The variant now feeds
its wells from a source inside the cell at the corner's VDDH against VSS,
which reaches both ``cell_leakage`` and the QSNM deck. The source's current
is not part of the rail current of ``cell_leakage``, so ``well_leakage.sp``
reads it by its flattened name.

10.2 The retention bench did not save CLK and RDY
-------------------------------------------------

The readout of the retention bench wrote the outputs, RET, VRET and VVDD
only, and the plot script stopped with the missing columns named. CLK and RDY
are now saved and written as well. ``ulvr.words`` reads its vectors by name,
so its figures are unchanged.


11 Drawn periphery and bank
===========================

The row slice (row NOR and wordline driver, 12.80 by 2.535 um), the
predecoder (9.10 by 8.66 um), the column slice (precharge, equalise and park,
write driver, sense amplifier, SR latch and output buffer, 7.00 by 23.55 um)
and the switch driver (13.00 by 5.00 um) are drawn in Magic, each with an
analog configuration of its own. ``layout/ulvr_bank.tcl`` places them around
the drawn core by abutment and joins the rest with straight straps. Figures in
this section come from ``signoff run`` and ``signoff sim`` on those
configurations and on ``signoff/ulvr16x16.toml``, extracted unless stated.

11.1 The wordline driver was too weak for the drawn row
-------------------------------------------------------

The driver was sized for 16 access gates and a 15 fF wire estimate. The
drawn cells carry about 2.4 fF of wordline each, 38 fF for the row, and the
4 um hvt output pFET took the wordline from RS at half VDD to 90% of VDD in
0.57 ns at ss_cold against the 0.4 ns of the access budget (``row_slice``).
The output pFET is now 10 um in ten fingers and the first-stage nFET 1.8 um,
which gives 0.332 ns at ss_cold. The slice grew from 9.6 to 12.8 um. In
retention the ten extra microns of hvt pFET add about 0.5 nA at ff_hot
across the sixteen rows (3.3 pA per um).

11.2 The predecoder's deselect edge was slow
--------------------------------------------

When an address rises, the line that was selected must rise through one
0.84 um hvt pull-up into four NOR inputs and its track. That edge took
0.68 ns at ss_cold, while the select edges took under 0.34 ns. It matters for
the high predecoder, whose EN is tied high, because its old line must be high
before WLEN opens the new row. The twelve NAND3 pull-ups are now 2.1 um and
the address inverters twice their former width, which gives 0.349 ns for the
slowest of the eight address edges (``predecoder``).

11.3 ngspice's two-argument max picked the wrong value
------------------------------------------------------

The first predecoder bench took its worst edge with ``max(a, b)``, which did
not return the larger of two scalars, so it reported less than the slowest
edge. The bench now builds a vector of the eight edges and takes ``vecmax``.

11.4 Column slice faults found by LVS and DRC
---------------------------------------------

In the first draw the two tail contacts of the sense amplifier each reached
only one half of the input pair, and LVS counted 21 nFETs against 18 with the
BLB fingers in series. Metal1 across the tail contacts now joins them. The
input pair was first drawn as one A B B A diffusion, which put the BL fingers
at the diffusion ends and the BLB fingers inside. It is now two mirrored
diffusions (XL, A, TAIL, B, XR and its mirror), so every finger lies between
an end contact and the shared tail, with floating dummy poly beyond each
diffusion end and the common centroid on the slice's axis. Where a diffusion
steps from 0.42 to 1.0 um at a shared contact, the narrow gate's end cap
stood 0.04 um too close to the wide diffusion (poly.4), so such contacts get
0.04 um more room on the narrow side, and the slice grew from 23.50 to
23.55 um to keep the PREB contact's NPC 0.6 um from the top edge.

11.5 Extracted kit cells slowed the column bench's control
----------------------------------------------------------

In a configuration of kind analog signoff simulates the kit's standard cells
from their extracted layouts, where the models configuration uses their
schematics. With the control chain of ``sense.sp`` the wordline of
``column_read`` rose 2.34 ns and SAE 3.29 ns after CLK at ss_cold, against
1.73 and 2.58 ns in the macro. The bench's WLEN chain drops its
clkdlybuf4s25, the SAE chain uses a clkdlybuf4s25 in place of a
clkdlybuf4s50, and WLEN gates static row selects through one and2_4, which
gives 1.69 and 2.61 ns.

11.6 Cells that pass alone and in the core
------------------------------------------

The header and retention switch became cells of their own. The switch's
straps had relied on the core's metal2 and metal3 buses to enclose their
vias, which failed enclosure and area rules once the switch was checked
alone, so it carries landing pads that lie wholly inside those buses. Magic
reads a port label only on paint of the cell that holds it, so the core's
HDRG, RETON and VDDA labels sit on metal1 pads of the core's own, over the
subcells' metal. The flattened core is identical to the former one in every
drawn layer, and its row reads the same to four digits. In the switch driver
the poly contact pads were taller than the bars that join the MPD fingers
and the MNW gates, which left 5 nm poly gaps (poly.2), so each bar is now as
tall as its pad.

11.7 Vias below the kit's minimum left the switch driver open
-------------------------------------------------------------

The first bank drew via3 at 0.28 um, under the 0.32 um minimum. Magic wrote
no cut for it and neither DRC deck saw one, so the metal4 straps on the
right never reached the metal3 lines above the header. LVS found the switch
driver's well, its SLEEP gates and the VDDH end of the VDDP strap on nets of
their own. Via3 is now 0.32 um with 0.44 um pads, and LVS of the bank
matches.

11.8 The bank bench was slow without KLU
----------------------------------------

The bank's retention leakage bench first used ngspice's default sparse
solver and took 4.2 to 6.9 minutes a corner. With KLU, as the macro decks
use, one run at tt takes 72 s and reads 0.547 nA against 0.550 nA.

11.9 Read access on the extracted bank
--------------------------------------

Read access at ss_cold, 0 C rose from 3.19 ns (extracted core, schematic
periphery) to 3.99 ns on the extracted bank with the estimated wires of the
undrawn control. A run that saved the control lines (``access`` schedule,
ss_cold, 0 C, scratch deck not kept) put each step of the read later:
PREB rose 1.175 ns after CLK against 1.008 ns, WLEN 1.655 against
1.377 ns, the wordline 2.388 against 1.926 ns, SAE 3.29 against 2.66 ns and
Q 3.92 against 3.09 ns. SAE now drives sixteen drawn slices, 10.3 fF each,
and the decoder's larger pull-ups (note 11.2) load WLEN. The row holds with
1 ns of margin, and the sense timing is placed again once the control block
is drawn.

11.10 Cuts to the macro benches
-------------------------------

A retention run at ff_hot on the extracted bank took 11.7 CPU minutes,
against 9.6 minutes on the extracted core, so the CPU budget was restated
before the rest was built on the bank. Two cuts were tried, each shortening
only what a bench simulates beyond its row's definition. The column bench
``sense`` now reads each value from cells set by initial conditions at the
first clock edge, in place of a write and a read, and simulates 9 ns in place
of 28 ns. Over 30 mismatch samples at ss_cold it takes 12 s a sample on the
drawn slices, as the old bench did on schematic leaves, where the old
schedule on the drawn slices took about 27 s. The access bench was also run
with its two writes replaced by initial conditions. That run took 6.8 CPU
minutes at tt, 0 C, against 4.4 minutes for the bench with its writes, run
side by side. Only the preset run needed dynamic gmin stepping for its
operating point, and the rest of the cause was not traced. That cut was not
kept.

The step limits of three macro benches were then tried against the first
whole sign-off run on the bank, which took 2810 s on eight cores. The
retention bench with a 4 ns limit in place of 1 ns read every figure at tt
within 0.1% (first read 62.103 ns both, VRET charge at wake 1.2024 against
1.2022 pC) in 8.9 in place of 10.7 minutes, and is kept. The active bench
with 0.5 ns in place of 0.1 ns read 0.2864 against 0.2854 mW at tt in 3.6
minutes, and is kept. The access bench with 0.5 ns read 4.25 ns at ss_cold,
0 C against 3.99 ns, so it keeps 0.1 ns. The leakage bench with 500 ns in
place of 200 ns moved its fs_hot figures by up to 2.5% and its settling
windows by a factor of two, so it keeps 200 ns.

11.11 Profile of the macro benches and device bypass
----------------------------------------------------

Each macro bench was profiled with ``rusage all`` at tt and at the corner of
its worst figure, with and without ``.option bypass=1``, on the extracted
bank, six runs side by side (``signoff sim`` on scratch copies of the decks,
not kept). In a retention run at tt, 31 s of 739 s went to expanding the
deck and 694 s to the transient, of which 472 s loaded the devices, 151 s
factored the matrix and 24 s checked truncation, over 3,283 accepted and 576
rejected time points and 20,071 iterations. The first table gives the
profile of each macro bench at tt without bypass, in seconds of CPU.

==========  =====  =========  ===============  ======  ======  ==========  ===========  ==========
bench       total  expansion  operating point  load    factor  truncation  time points  iterations
==========  =====  =========  ===============  ======  ======  ==========  ===========  ==========
retention   739    31         11               479     154     24          3283 + 576   20,322
access      304    14         7                191     60      13          2357 + 52    8,914
active      246    18         8                152     51      8           1188 + 140   6,504
leakage     330    17         93               230     44      13          2515 + 71    6,962
==========  =====  =========  ===============  ======  ======  ==========  ===========  ==========

Load and factor include the operating point, and the time points are
accepted plus rejected. The second table gives the CPU time of one run and
its figure before and after bypass.

==============  =========  ===========  ===========  ======================  ======================
bench           corner     CPU before   CPU with     figure before           figure with bypass
                           (s)          bypass (s)
==============  =========  ===========  ===========  ======================  ======================
retention       tt         742          633          first read 62.103 ns    62.093 ns
retention       ss_cold    774          656          first read 64.146 ns    64.189 ns
access          tt         311          277          2.5629 ns               2.5624 ns
access          ss_cold    306          277          3.9888 ns               4.0013 ns
active          tt         250          216          0.2864 mW               0.2855 mW
leakage         ff_hot     340          286          3.044 nA                3.044 nA
leakage         fs_hot     457          528          6.532 nA                6.538 nA
leakage         tt         335          281          0.061 nA                0.060 nA
==============  =========  ===========  ===========  ======================  ======================

The retention, access and active benches keep bypass. The VRET charge at
wake moved from 1.2024 to 1.2023 pC at tt and VVDD less VRET from 0.028 to
0.034 mV, against a 10 mV limit. The leakage bench does not. Bypass skips
devices whose terminals have moved less than its tolerance, which is what
the PD1-PD2 nodes do for hundreds of microseconds at the cold corners. At tt
the settled window came three windows later, and in a run at sf_cold with
bypass and the trial stop described below the window averages stepped
unevenly and two of them agreed within 2% at 2.56 nA, where the bench
without bypass settles smoothly at 0.044 nA.

The leakage runs spend 88 to 295 s in their operating point, against under
10 s for the retention run. The operating point enforces the 512 initial
conditions that set the checkerboard, and ngspice clears the row of each such
node by a pass over every node of the circuit at every iteration
(``ZeroNoncurRow`` in its source), so each iteration costs 0.8 to 1.6 s on
the macro against 0.04 s without them. Setting
only the high node of each cell halved that cost per iteration, but the
operating point then failed to converge directly at ff_hot and tt and went
through gmin stepping (219 iterations and 159 s at ff_hot), so the preset
keeps both nodes. Two cuts were tried on the access bench at ss_cold: a
0.5 ns step limit with ``trtol=1`` read 3.9713 ns in 264 s and a 0.25 ns limit
read 4.1828 ns in 204 s, against 4.0013 ns in 277 s with the 0.1 ns limit
and bypass, so the 0.1 ns limit stays. A leakage hold that stops once two
windows agree within 1% was tried as well. Its stop was judged from ngspice's
own window averages, whose edges fall on 200 ns steps, and at ss_cold it
stopped where the post's exact windows did not agree within 2%, so the hold
stays at 400 us.

11.12 Read timing placed again
------------------------------

SAE fired with 1.15 to 1.41 V of bitline split at ss_cold, 0 C on the
extracted bank, and the wordline stayed open until the clock fell. WLEN now
waits only for the access register and CLK, because PREB turns off in one
gate while the enable still has the decoder to pass (PREB reaches VDD less
0.4 V 0.11 to 0.40 ns before the wordline reaches 0.4 V at every corner). The
SAE chain takes a clkdlybuf4s25 in place of a clkdlybuf4s50, and SAE clears
the access register, so a read closes its wordline about 1.6 ns after SAE.
Access runs on the extracted bank with the control lines saved (scratch
deck, one run a corner, not kept) gave the steps below, after CLK, at
ss_cold, 0 C.

==================  ========  ========
step                before    after
==================  ========  ========
PREB                1.176 ns  1.200 ns
WLEN                1.658 ns  1.024 ns
wordline            2.38 ns   1.80 ns
SAE                 3.29 ns   2.24 ns
wordline open       8.9 ns    2.0 ns
split at SAE        1152 mV   701 mV
read access         3.987 ns  2.947 ns
==================  ========  ========

The split at SAE on the bank after the change was 632 to 760 mV at tt, 701
to 829 mV at ss_cold, 769 to 977 mV at sf_cold, 774 to 970 mV at ff_hot and
391 to 542 mV at fs_hot. The bitlines still swing fully at every corner
before the wordline closes. Active power at tt rose from 0.2855 to 0.2978 mW
(``signoff sim`` of the active bench), and the cause was not traced. The
column benches take the same timing cells from ``sense_control.inc``, with
their SAE chains chosen so that SAE follows the wordline by no more than on
the bank: 0.43, 0.41 and 0.27 ns at ss_cold, sf_cold and tt in ``sense``,
against 0.45, 0.40 and 0.29 ns on the bank. Their least split over the 30
mismatch samples was 596, 811 and 584 mV with no read error (``signoff sim``
of ``sense`` at each corner).

A run with RSTN asserted 2.0 ns after a read's edge and again 2.0 ns after a
write's edge, each for 3 ns, at ss_cold, 0 C, on the extracted bank
(scratch deck on the macro harness, not kept) completed the read in flight
with the right word, held PARK under 43 mV, completed the write, and read
every other word back.

11.13 Preset switches, one reset edge and the access step
---------------------------------------------------------

The leakage, bank and core benches and the model's core deck set the
checkerboard with initial conditions on every storage node, and ngspice
spends about a second an iteration on them in the operating point of the
macro (note 11.11). Each such node is now held through a switch of 1 ohm to a
source at its level, which opens between 1.0 and 1.1 ns, before the first
clock edge, and leaves 1e20 ohm. The operating point then costs what it does
without presets. Runs of the old and new decks side by side on this machine
(``signoff sim``, scratch copies of the old decks, not kept) gave the figures
below.

=================  =========  ==================  ==================  ==============
bench              corner     initial conditions  preset switches     CPU (s)
=================  =========  ==================  ==================  ==============
leakage, macro     tt         1.036 nA            1.036 nA            523 to 254
leakage, macro     ff_hot     16.693 nA           16.713 nA           463 to 281
leakage, array     fs_hot     6.532 nA            6.532 nA            291 to 274
leakage, macro     sf_cold    0.301 nA            0.301 nA            322 to 288
bank_leakage       tt         0.54678 nA          0.54675 nA          73 to 27
bank_leakage       fs_hot     9.1159 nA           9.1159 nA           181 to 25
core_leakage       tt         0.060315 nA         0.060305 nA         61 to 47
core_leakage       fs_hot     6.5311 nA           6.5311 nA           60 to 39
model, core        tt         0.060894 nA         0.060888 nA         151 to 97
model, core        ss_cold    3.4065 pA           3.4278 pA           134 to 107
=================  =========  ==================  ==================  ==============

The CPU times were taken with four to seven runs side by side, so only
those of one row compare. The model's core current at ss_cold moved by
0.63%. It is 3.4 pA, three times ngspice's default current tolerance, and
the same two decks with ``abstol=1e-15`` and ``reltol=1e-4`` read 3.0082 and
3.0211 pA, 0.43% apart and both 10% below the default runs. Neither default
value is right to better than 10% at that corner, and the model's agreement
there (4.6% with initial conditions, 4.0% with switches, 16% against the
tighter runs) stays within its 20% limit. At tt the same current moved by
0.01%, which moved the agreement figures by 0.01 points.

The schedules now hold RSTN low for one edge in place of two, and the access
bench stops half a period after its last read edge in place of 2 ns after
one more edge (212 to 180 ns). The model's read deck stops at 30 ns, 5 ns
after its read edge, in place of 40 ns, and gave the same access and split
at tt. The retention and active figures moved by less than 0.1% (first read
61.549 ns at tt and 62.797 ns at ss_cold in both, VRET charge at wake 1.2060
to 1.2065 pC, active power 0.2978 to 0.2979 mW), except VVDD less VRET at tt,
0.034 to 0.035 mV against a 10 mV limit. Read access at 0 C moved from
2.9473 to 2.9558 ns at ss_cold, and from 1.8772 to 1.9193 ns at tt, which is
2.2%. The bench's 0.1 ns step limit is the cause. The same decks with a
0.02 ns limit read 1.7705 ns with either schedule (reads of 1.7672 and
1.7658 ns for the second word), so the 0.1 ns figure lies 6 to 8% above the
finer one and moves by about 2% with the placement of the time points. The
sign-off figure is pessimistic by that much, and the 0.1 ns limit stays,
because the finer step took 817 against about 250 CPU seconds a run.

The array and switches at sf_cold read 0.006 nA with both presets, against
0.044 nA in the last CI run, with the read timing of note 11.12 and the
shorter reset in the same runs. The current is still rising by about
0.001 nA every 4 us at the end of the 400 us hold, as at that corner before
(note 5.2), and signoff judged the figure unprinted in nA, so the leakage
bench lists it as printed.

With these cuts the whole CI run (``.ci/run`` in a fresh clone of 88273d0,
empty HOME) took 2140 s and 177 CPU minutes on eight cores, against 2570 s
and 196 CPU minutes before, and 5696 s held to two cores, against 6271 s.
Both remain over their budgets of 30 and 80 minutes (``ci-wall-time`` in
``signoff/pending``). The README gives the CPU time of each bench.

12 Standard-cell blocks
=======================

The standard cells form two blocks through the stock OpenROAD flow, because
its power grid gives a block one supply. ``ulvr_aon`` (VDDH) holds the
sequencer, the address and data registers, the accept gates, the access
registers and the register clock gate. ``ulvr_timing`` (VDDP) holds the
control clock gate, the clear pulse, PREB, WLEN, WREN and SAE with both
delay chains. Both are structural netlists of kit cells in ``rtl/``, with the
sequencer synthesised inside ``ulvr_aon``. Figures in this section come from
the ``flow`` bench run on this machine.

12.1 The access registers left the periphery rail
-------------------------------------------------

In the hand netlist of the control the access registers take the AND of EN, WE
and RDY on the control clock. Left in the timing block, they would capture
EN and WE on VDDP, late at a lower periphery rail (design review R25), and
the accept gates in the always-on block would send an unregistered signal
into VDDP. The two registers (dfrtp_2 and dfrtp_1) therefore sit in
``ulvr_aon`` and take the register clock of the dlclkp_4 in place of the
control clock of the dlclkp_2. Their reset CLEAR_B comes back from the
timing block, and the timing block has a park inverter of its own, so that
PARK is the only other signal that crosses. Every other cell, size and
connection is as in the hand netlist.

ACCESS now leaves on a clock that drives 24 flip-flops, not eight cells, so
WLEN rises later than in the hand netlist (note 12.4). CLEAR_B crosses from
VDDP into VDDH and needs a level shifter once VDDP can sit below VDDH, like
the outputs named in R20.

12.2 Kept cells and clocks in the flow
--------------------------------------

The floorplan stage already runs a repair that removes buffers, ahead of
global placement, so ``flow/common/dont_touch.tcl`` marks the named
instances and every signal net on them before the floorplan and again
before global placement. In the timing block every cell is kept. Its
clock-inverter repair treats the WLEN inverter as a clock inverter, because
the control clock reaches it, and failed when it tried to move the kept
delay chain onto a clone. Port buffering is off in both blocks.

The tree builder crashed (signal 11) on the control clock, which reaches
gates but no register, and refuses to move a kept clock gate or a kept net.
No tree is built. Every clock net is skipped, so each clock is driven as the
netlist has it. In the always-on block a tree on CLK had put two levels of
clkbuf_16 (0.46 ns at ss) ahead of the register clock gate, and hold repair
then added 47 delay cells to the inputs, which change 0.15 ns after the
edge. Without the tree it added 27 dlygate4sd3_1, and 49 clkdlybuf4s50_1
once that cell was barred (note 12.5).

The timing block's outputs are self-timed from the control clock and carry
loads but no port delays, so its slack comes from the enable of its clock
gate. The control clock stops at its gate in the constraints, so that no
gating check is inferred where it meets ACCESS in the enable gates.

The routed blocks give the figures below (slack is the worse of setup and
hold at each corner, with a 5% derate).

==============================  ============  ============
figure                          ulvr_aon      ulvr_timing
==============================  ============  ============
die (um)                        60 x 50       42 x 42
core area (um2)                 1891.8        949.7
cells, taps included            117           27
hold and repair buffers         50            0
kept delay cells                0             4
kept clock gates                1             1
route violations                0             0
slack, slow (ns)                0.396         0.396
slack, fast (ns)                0.145         0.173
flow CPU time (s)               125           74
==============================  ============  ============

12.3 Pins, SPICE and the operating point
----------------------------------------

Each block's pins are placed by ``flow/<block>/pins.tcl`` at the positions
that the top's straps expect, so the pin placer has none left to move. The
timing block's WLEN, SAE, PARK, WREN and PREB sit straight below the bank's
pins of the same name.

``make blocks`` runs the flow once into ``build/blocks``.
``scripts/def_spice.py`` writes each routed DEF as SPICE in the kit's port
order, with the taps and fillers as placed (the flow placed no decap cells).
That netlist is the LVS reference of the top and the netlist of the blocks
in every simulation. The ``flow`` bench judges that same build: route
violations, the kept cells in the final database and the slack of OpenSTA
at the slow and fast corners.

With the two blocks closing the loop from ACCESS through SAE to CLEAR_B, the
model's read slice found no operating point. An inner node of the write
access flip-flop was reported singular in every gmin and source step, and
the transient operating point did not finish in seven minutes. Each block
alone converged. The model's read deck therefore gives every node 1 Tohm to
ground (``rshunt``), which draws at most 2 pA against its 10 uA bitline
probe. The macro benches reach their operating point through the transient
fallback in a few seconds, and the leakage benches carry no shunt.

12.4 The read on the drawn wires
--------------------------------

The access bench was run with the control lines saved on the whole
extracted macro (``signoff sim`` of a scratch copy of ``access`` at ss_cold,
0 C, and at tt, 27 C). Times are from the CLK edge at 50% of the supply, for
the first read of the bench, against the extracted bank with the hand
netlist of the control and estimated wires (note 11.12).

==================  ==============  ==============  ==============
step                bank, ss_cold   macro, ss_cold  macro, tt 27 C
==================  ==============  ==============  ==============
ACCESS              not saved       1.420 ns        0.860 ns
WLEN                1.024 ns        1.808 ns        1.108 ns
PREB                1.200 ns        1.996 ns        1.232 ns
wordline            1.80 ns         2.52 ns         1.56 ns
SAE                 2.24 ns         3.40 ns         2.11 ns
split at SAE        701 mV          1149 mV         1102 mV
read access         2.947 ns        4.181 ns        2.588 ns
==================  ==============  ==============  ==============

The same bench on the routed blocks' SPICE with no wires read 2.804 ns at
ss_cold and 1.811 ns at tt, so the extracted cells and wires of the blocks
add about 1.2 and 0.8 ns. Two steps grow. ACCESS leaves on the register
clock, which spans 24 flip-flops of the always-on block and reaches the
timing block through the channel, and WLEN follows 0.4 ns after it. SAE
follows WLEN by 1.59 ns against 1.22 ns on the bank, because the delay
cells of its chain are slower with their drawn parasitics than in the kit's
SPICE. The split at SAE is back above 1.1 V. Read access stays within its
5 ns limit, and the sense and column benches, whose SAE follows the wordline
sooner than on the macro, remain the pessimistic case for read_split. A
clock gate of its own for the access registers and one delay cell fewer in
the SAE chain would recover most of it.

12.5 Hold buffers that leaked 1.9 uA at ss_cold
-----------------------------------------------

The first whole-macro leakage run read 1897 nA at ss_cold, 0 C, against
0.7 to 17 nA at the other corners, and VDDH carried all of it
(``signoff sim`` of ``macro_leakage`` at each corner, and the ``leakage``
bench at ss_cold, 1897 nA). A dlygate4sd3_1 alone in the same header drew
70 nA at ss_cold whatever its input, against about 7 pA for dlygate4sd1_1,
dlygate4sd2_1, clkdlybuf4s25_1, clkdlybuf4s50_1 and buf_1 (scratch
operating points). Its 0.42/0.5 um hvt pFETs fall in a bin of the kit's ss
model that ngspice's model check rejects (negative Dsub and Pclm), and
signoff runs with that check off. The 27 hold buffers of the always-on block
were all of that cell, 27 times 70 nA. The flow now bars dlygate4sd3_1
(``DONT_USE_CELLS`` in ``flow/common/config.mk``), and hold repair takes 49
clkdlybuf4s50_1 in their place, with 0.396 and 0.145 ns of slack at the slow
and fast corners. The top needed no change to stay DRC clean and matched.

12.6 The leakage figure is read at the end of the hold
-------------------------------------------------------

With the whole macro extracted, the leakage bench at ss_cold reported
39.2 nA, although the currents at the end of its 400 us hold were 3 pA on
VRET and 0.21 nA on VDDH. ``ulvr/leakage.py`` took the first two successive
1 us windows that agreed within 2%, and at ss_cold the first two windows of
the hold sat on a plateau of 38 nA on the way down. The figure is now the
last window of the hold, and it is judged settled from the first window
after which every window stays within 2% of it (``settled_us``). A hold
whose last two windows differ by 2% or more still fails. The post run again
on the CI run's waveforms (commit 0ed9453) gives:

==========  ===================  ===================  ============
corner      macro before (nA)    macro after (nA)     settled (us)
==========  ===================  ===================  ============
tt          1.166                1.001                7
ss_cold     39.197               0.216                395
ff_hot      18.667               18.302               2
sf_cold     0.375                0.346                391
fs_hot      12.035               11.717               2
==========  ===================  ===================  ============

At ss_cold and sf_cold the currents are a few picoamperes on VRET, where
the windows differ by noise of the integration until the very end, so the
settled time says little there. Every figure moves down by 2 to 14% at the
other corners, because VDDH is still falling slowly when the old window
closed.

12.7 The retention figure at a 0.1 ns step
-------------------------------------------

The datasheet's retention figure is drawn from ``retention_plot``, the
retention schedule on the whole extracted macro with its step limited to
0.1 ns in place of the sign-off bench's 4 ns. At 4 ns Q[0] rang by about
0.1 V after each fall. The run at tt (``make plots``) took 2216 CPU seconds
against 781 for the sign-off bench, read every word back and put the first
read 62.149 ns after RET fell, against 62.197 ns at the 4 ns limit in the CI
run of 0ed9453, so the sign-off bench keeps its step.

13 Top layout
=============

``layout/ulvr16x16.tcl`` places the bank at the origin, the timing block
with its lower left corner at (-40, -88) and the always-on block at
(-102, -96), and joins them with straight straps. The five outputs of the
timing block rise on metal2 into the bank's pins above them. The other 25
nets between the blocks and the bank run on metal3 tracks 0.70 um apart in
the channel from y -46 to -26, with metal2 verticals at each end. SLEEP and
the DR tracks lie lowest, so that the band for the column level shifters
(x 0 to 112, 12 um under the bank) holds only the tracks of DR0 to DR6, left
of x 48. The column outputs and the always-on block's inputs drop on metal2
to the bottom edge, and CLK reaches the timing block on a metal3 track
under the blocks. The area right of column 15 (x 112 to 117 above y -26)
is left empty for the VDDP header and the VDDM switches.

=================  ============  =========  ======================================
pins               layer         edge       source
=================  ============  =========  ======================================
CLK EN WE A D      metal2        bottom     always-on block's inputs
RET RSTN RDY       metal2        bottom     always-on block
Q0 to Q15          metal2        bottom     bank's column outputs
VDDH VSS           metal4        bottom     bank's straps at x 117.4 and 118.8
VDDA VRET          metal4        top        header's metal1 bar, core's VRET ring
=================  ============  =========  ======================================

VSS and VDDH also run on metal3 rails under the blocks, which the blocks'
metal4 stripes reach through via3. The always-on block's VDD is VDDH. The
timing block's VDD stripe climbs on metal4 to the bank's VDDP bus, so the
periphery rail joins VDDH only through the bank's own strap.

Figures in this section come from ``signoff run
signoff/ulvr16x16_macro.toml --only drc,lvs,lef -j 2``, run on this
machine, and the outline from the saved ``build/layout/ulvr16x16.gds``.

==============================  ========================================
figure                          value
==============================  ========================================
outline (um)                    222.22 x 152.50
area (um2)                      33888.55
DRC, KLayout and Magic          0 and 0 violations
LVS                             4653 devices and 46 ports, unique match
LEF                             3 of 3 items
extraction CPU time (s)         5.3
netgen CPU time (s)             0.7
==============================  ========================================

13.1 Magic's implants broke the kit cells' nsdm spacing
-------------------------------------------------------

Read from the flow's GDS and written again by Magic, the timing block's
dlclkp_2 failed nsdm.1 and licon.4 in KLayout's deck, while the block's own
GDS is clean. Magic rebuilds the implants from its diffusion types and left
a notch 0.375 um wide in the nsdm. The blocks are now read with ``gds
readonly``, so every GDS written from the top copies their cells from the
flow's files, which are named by their full path.

13.2 PARK was an open port of the routed always-on block
--------------------------------------------------------

The first LVS joined the top's PARK net to no device of the always-on
block. Its netlist has ``assign PARK = PARK2``, and the routed DEF puts the
PARK pin on the net PARK2, which ``scripts/def_spice.py`` wrote under the
DEF net's name. The PARK port was left open and the park buffer drove an
inner net. A net that reaches a block pin now takes the pin's name, and two
pins on one net are refused (``tests/test_def_spice.py``). Only the
always-on block's netlist changed, at PARK.

13.3 The block pins are not drawn metal
---------------------------------------

With the cells read-only, LVS found the channel's nets open at the
always-on block, and DRC found metal2 necks under 0.14 um at its bottom
pins. The flow's GDS holds each pin on the pin purpose alone, and the
router's wire stops up to 0.7 um inside the edge and up to 0.26 um off the
pin's centre, so the straps' 0.4 um overlap met some wires at a corner and
missed others, and the LEF check found pins off their net's metal. Every strap now ends in a metal2 pad over the pin and the
wire's end. The first pads, 0.42 um wide and 1.2 um deep, stood 0.11 um from
the wires' first jogs, 0.07 um from a branch of AR1 and 0.13 um from the
timing block's WREN wire. The pads are now 0.80 um deep on the bottom edges
and 1.00 um on the always-on block's top edge, and those of the top edges
keep to the pin's width of 0.28 um.

13.4 Via stacks under the metal3 minimum area
---------------------------------------------

The stacked via2 and via3 that lift VDDA and VRET onto metal4 had only
their 0.44 um metal3 pads, 0.19 um2 against the 0.24 um2 minimum. Each
stack now has a 0.60 um metal3 pad.
