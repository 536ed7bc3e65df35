=====================================================
ULVR16X16 retention SRAM macro, SKY130, datasheet
=====================================================

.. sectnum::
   :depth: 2

Description
===========

ULVR16X16 is a single-port static memory of 16 words by 16 bits for a SKY130
microcontroller. Every bit is a ten-transistor ULVR cell built from two
cross-coupled dual-mode inverters. Each inverter has a pull-up, two pull-downs
in series and a feedback pFET from its output to the node between the
pull-downs, with the feedback gate held on the retention rail VRET. When the
cell runs from VDDH the feedback device is fully on and the cell behaves as a
plain inverter pair. On the 0.4 V retention rail the feedback device conducts
only its zero-bias current, holds the stack node near the high output, cuts
the stack leakage and raises the switching threshold.

The array sits on a virtual rail VVDD. A pFET header feeds VVDD from VDDA
while the macro is active, and an nfet_01v8 retention switch, whose gate is
driven to VDDH, feeds it from VRET in retention. The periphery (input
registers, NAND-NOR row decoder, wordline drivers, precharge and park devices,
write drivers and one StrongARM sense amplifier per column) stays on VDDH at
all times. A small sequencer moves the macro in and out of retention on the
RET pin and reports on RDY when accesses are accepted.

Every figure in this datasheet names the run that made it and whether it comes
from the schematic, from an extracted layout or from the model. The bank is
drawn and extracted with capacitance only: the array, header and retention
switch, the row decoder and wordline drivers, the column periphery and the
switch driver. The input registers, timing control and sequencer are two
blocks of kit standard cells routed by OpenROAD, and every macro figure comes
from the whole macro extracted from its layout.

Features
========

- 256 bits as 16 words of 16 bits, one read or write per clock cycle at
  50 MHz.
- Data held on a 0.38 to 0.42 V retention rail with the main array supply
  switched off.
- Whole macro leakage in retention of 18.3 nA at ff, 1.98 V, 70 C, against a
  limit of 200 nA.
- Read access of 4.18 ns or less from the clock edge at every corner.
- First read 64.1 ns or less after the wake request.
- Retention QSNM of 97.8 mV or more on 0.38 V at every corner (extracted
  cell).
- No ideal switches. Both power switches are kit devices, sequenced so that
  they never conduct together.
- Active power of 0.423 mW at 1.8 V, 50 MHz with reads and writes
  alternating.
- Macro of 222.22 by 152.50 um (33889 um2), DRC clean, LVS matched as one
  cell, with a LEF abstract. The bank of 145.8 by 78.0 um is drawn at the
  array's pitch.

Pins
====

The pins of the subcircuit ``ulvr16x16`` (``spice/ulvr16x16.spice``) are
listed below in their netlist order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - type
     - function
   * - CLK
     - input
     - clock, every input is sampled on the rising edge
   * - EN
     - input
     - access enable
   * - WE
     - input
     - write when high, read when low
   * - A0 to A3
     - input
     - word address
   * - D0 to D15
     - input
     - write data, registered with the address
   * - Q0 to Q15
     - output
     - read data, held until the next read
   * - RET
     - input
     - retention request, sampled on CLK like EN
   * - RSTN
     - input
     - sequencer reset, active low, asserted asynchronously and released on
       CLK
   * - RDY
     - output
     - high while accesses are accepted
   * - VDDH
     - supply
     - periphery and sequencer, 1.62 to 1.98 V, on in retention
   * - VDDA
     - supply
     - source of the main header at the level of VDDH, a pin of its own so
       that the array current can be measured
   * - VRET
     - supply
     - retention rail, 0.38 to 0.42 V, also the feedback gate bias
   * - VSS
     - ground
     -

Operating modes
===============

States
------

The sequencer spends one clock cycle in each step of entry and wake, so the
header and the retention switch are never on together. The states are given
below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - state
     - entered when
     - what happens
   * - ACTIVE
     - RDY is high
     - reads and writes are accepted
   * - DRAIN
     - RET is sampled high
     - RDY falls, and an access sampled on the same edge completes
   * - PARK
     - the next edge
     - precharge is turned off, bitlines are parked low and wordlines are
       held low
   * - SLEEP
     - the next edge
     - the switch driver turns the header off, then the retention switch on
   * - RETAIN
     - VVDD has fallen to VRET
     - the data is held, and CLK may stop
   * - WAKE
     - RET is sampled low
     - the retention switch is turned off, then the header on
   * - ACTIVE
     - the next edge
     - the park is released, precharge resumes and RDY rises
   * - RESET
     - RSTN falls, at once
     - RDY falls and the header is turned on, with the park left off
   * - ACTIVE
     - the next edge after the synchroniser releases
     - RDY rises

Accesses presented while RDY is low are ignored. CLK must run during entry and
wake. The input registers are held cleared from PARK to WAKE and their clocks
are gated, so the state in retention does not depend on the pins.

RSTN clears RDY at once and turns the header on, but it never parks the
bitlines. An access accepted at the edge before RSTN fell can still have its
wordline open, and the park devices would empty both bitlines under it, so
that access completes and returns its data. The park stays off while RSTN is
low. RDY rises at the second or the third edge after RSTN rises, the second
when RSTN rises shortly after a CLK edge. CLK must run for that. The data is
kept through a reset in every state, including one that arrives in
retention.

Retention sequence and timing
-----------------------------

RET changes just after a rising edge of CLK and is sampled at the next one.
From the wake request the macro passes through WAKE and one ACTIVE cycle, and
the read presented at the following edge has its data about 2 to 3 ns later.
VVDD has one cycle to rise before the park is released and two before the
first wordline. The timing figures are listed below (``retention`` and
``switch_driver`` benches in the last whole sign-off run, whole extracted
macro).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - parameter
     - min
     - max
     - unit
   * - clock period, as tested
     - 20
     - 20
     - ns
   * - rising edges from RET sampled high to SLEEP
     - 2
     - 2
     - edges
   * - wake request to first correct word at Q
     -
     - 64.1
     - ns
   * - limit on the figure above (specification)
     -
     - 100
     - ns
   * - SLEEP falling to VVDD at 95% of VDDA, 3 pF load
     - 5.5
     - 10.5
     - ns
   * - VVDD minus VRET before wake
     -
     - 0.066
     - mV

The edges of the retention sequence at tt are shown in figure 1. After
reset the sequencer sits in RESET, and RDY rises at 71.8 ns, one edge after
the reset synchroniser releases. RET rises at 370.6 ns and is sampled at the
edge of 390 ns, where RDY falls. Two edges later VVDD starts to fall, and it
is within 10 mV of VRET at 450.9 ns. RET falls at 1470.6 ns and is sampled at
1490 ns. VVDD reaches 95 % of VDDA at 1500.7 ns, RDY rises at 1511.8 ns, and
the first word is correct at Q 62.1 ns after RET fell (``retention_plot`` at
tt, whole extracted macro, 0.1 ns step, run by ``make plots``).

Retention charge
----------------

A retention cycle pushes charge into VRET twice, so the source that feeds VRET
must sink current as well as source it. At entry, once RETON rises, the charge
of VVDD above VRET empties through the retention switch into VRET. The
retention bench feeds VRET through 10 ohm with 1 nF of decoupling. At ff_hot
up to 268 uA flowed from VRET back into the bench's source at entry
(``vret_sink_peak_ua``) and VRET peaked at 422.7 mV on 0.42 V
(``vret_peak_mv``), whole extracted macro, sign-off run of commit 5cd0903
(design review R3). At wake the rising VVDD pushes 0.92 to 1.46 pC into VRET
(0.92 pC at sf_cold, 1.46 pC at ff_hot, ``wake_vret_charge_pc`` in the same
run) through the gates of the 512 feedback devices, whose channels invert as
VVDD rises, about 4.8 fC a cell (design note 2.3). The retention switch itself
passes less than 2 fC at wake. Between cycles only the retention current takes
charge off VRET, 3.04 nA at ff_hot (about 3 mV a millisecond on 1 nF) and a
few picoamperes at the cold corners (table of results), so on a source that
cannot sink VRET climbs with every cycle.

Electrical characteristics
==========================

Corners
-------

The macro is judged at the five corners below, with the limits of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - process
     - tt
     - ss
     - ff
     - sf
     - fs
   * - VDDH, VDDA (V)
     - 1.80
     - 1.62
     - 1.98
     - 1.62
     - 1.62
   * - VRET (V)
     - 0.40
     - 0.38
     - 0.42
     - 0.38
     - 0.38
   * - temperature (C)
     - 27
     - 0
     - 70
     - 0
     - 70

Results at every corner
-----------------------

The table below gives each row of the specification and of the project at
every corner, from the last whole sign-off run (``.ci/run``, which runs
``signoff run`` on every configuration). The QSNM rows run on the extracted
cell. The other rows run the whole macro extracted from its layout. The
leakage figures are the currents at the end of the leakage bench's 400 us
hold (design note 12.6); in the first microseconds after entry VRET takes
current back from the array.

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 11 12

   * - row (unit)
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - checkerboard bit errors after 1 us retention
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - first read after wake (ns)
     - 100 max
     - 62.2
     - 64.1
     - 61.5
     - 63.3
     - 62.8
   * - read access at 0 C (ns)
     - 5 max
     - 2.60
     - 4.18
     - 1.89
     - 3.52
     - 3.14
   * - read access at 70 C (ns)
     - 5 max
     - 2.58
     - 3.97
     - 1.95
     - 3.25
     - 3.12
   * - read QSNM at 1.62 V, extracted cell (mV)
     - 120 min
     - 263.1
     - 289.7
     - 230.8
     - 210.7
     - 303.6
   * - retention QSNM on 0.38 V, extracted cell (mV)
     - 80 min
     - 146.7
     - 145.6
     - 133.0
     - 97.8
     - 98.2
   * - array and both switches in retention (nA)
     - 200 max
     - 0.061
     - 0.003
     - 3.04
     - 0.021
     - 6.53
   * - VDDH current in retention (nA)
     -
     - 0.94
     - 0.21
     - 15.3
     - 0.33
     - 5.19
   * - whole macro in retention, three rails (nA)
     - 200 max
     - 1.00
     - 0.22
     - 18.3
     - 0.35
     - 11.7
   * - core alone in retention, ``signoff/ulvr_core.toml`` (nA)
     - 200 max
     - 0.060
     - 0.0011
     - 3.04
     - 0.012
     - 6.53
   * - VVDD minus VRET before wake (mV)
     - 10 max
     - 0.034
     - 0.066
     - 0.001
     - 0.051
     - 0.002
   * - largest parked bitline (mV)
     - 10 max
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - charge through the retention switch at wake, ``signoff/ulvr_switch_driver.toml`` (fC)
     - 100 max
     - -0.88
     - -0.64
     - -1.14
     - -0.75
     - -0.70
   * - VRET charge at wake, whole macro (pC)
     -
     - 1.21
     - 0.96
     - 1.46
     - 0.92
     - 1.17

The rows that are judged at the typical corner alone are given below, from
the same run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - row
     - limit
     - result
   * - write, 1 us retention and read at tt, bit errors
     - 0
     - 0
   * - retention QSNM on 0.30 V, extracted cell (stretch)
     - 40 mV min
     - 107.7 mV
   * - active power at 1.8 V, 50 MHz
     - 0.8 mW max
     - 0.423 mW

Retention leakage by block
--------------------------

The whole macro leaks most at ff_hot. The table below gives the split at that
corner with CLK stopped, alongside the budget that each part was designed
to. The array and switches and the whole macro come from the ``leakage``
bench of the last whole sign-off run. The custom periphery and switch driver
come from the bank's own bench (``bank_leakage`` in
``signoff/ulvr_bank.toml``, extracted bank, every control line held at its
retention level by a kit inverter), and the standard cells are the
difference between the two VDDH figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - part
     - rails
     - budget (nA)
     - ff_hot (nA)
   * - array, header and retention switch, extracted
     - VDDA, VRET
     - 40
     - 3.04
   * - custom periphery and switch driver, extracted
     - VDDH
     - 60
     - 8.70
   * - standard cells (always-on and timing blocks)
     - VDDH
     - 60
     - 6.6
   * - reserve
     -
     - 40
     -
   * - whole macro
     - all three
     - 200
     - 18.3

The bank alone draws 11.7 nA at ff_hot and 9.12 nA at fs_hot, against the
100 nA that the budget gives the array, the switches and the custom
periphery (``bank_retention_leakage``). Before the bank was drawn VDDH drew
9.1 nA at ff_hot, with the schematic periphery and wordline output pFETs of
4 um, which are now 10 um (design note 11.1). The model splits the array and
switches further at ff_hot. The 256 cells draw 3.04 nA, the header passes
0.031 nA from VDDA and the retention switch's own junctions take 0.0005 nA
(``model`` bench, extracted cell, schematic header and switch). At fs_hot
the array carries more than at ff_hot (6.53 nA) because the pull-ups are fast
there, while VDDH carries 5.19 nA. The whole drawn macro's own row
(``drawn_macro_retention_leakage``, ``signoff/ulvr16x16_macro.toml``), from
preset cells after entry at 50 MHz, reads 18.1 nA at ff_hot and 11.6 nA at
fs_hot.

With CLK left running at 50 MHz through retention, the clock-gate cells keep
the register and timing clocks still and the macro draws 3870 nA at ff_hot,
3867 nA of it on VDDH (``make clockrun``, extracted core before the access
devices were lengthened and before the bank was drawn, not run again). That current is the sequencer's flip-flops, the
clock-gate latches and the load of the clock pin. The 200 nA limit applies with CLK stopped.

Noise margins
-------------

QSNM is the largest pair of equal, opposing noise voltages in series with the
two inverter inputs that the stored state survives, found with a ramp slow
enough that halving its rate changes the result by 0.05 mV or less. The
retention figures below use a 0.38 V rail for both the cell and the feedback
gates, and the read figures use 1.62 V with the wordline on and both
bitlines precharged (``qsnm_ret`` and ``qsnm_read``, extracted cell, last
whole sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - QSNM (mV)
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - retention, 0.38 V
     - 80
     - 146.7
     - 145.6
     - 133.0
     - 97.8
     - 98.2
   * - read, 1.62 V
     - 120
     - 263.1
     - 289.7
     - 230.8
     - 210.7
     - 303.6

The butterfly curves of figures 2 and 3 show the same cell in both modes.

Access and wake timing
----------------------

Read access runs from the rising edge of CLK to Q, loaded by a kit inverter
(inv_4) on each output. The slowest figures are 4.18 ns at ss_cold, 0 C,
and 3.97 ns at 70 C (``access``, whole extracted macro). The bench steps at no more
than 0.1 ns, which put its figure at tt 8% above a run at 0.02 ns (design
note 11.13). WLEN follows CLK and the access register through two gates, and
the sense enable follows WLEN through a delay chain. SAE clears the access
register, which closes the wordline. At ss_cold, 0 C the access register
rises 1.42 ns after CLK, WLEN at 1.81 ns, the precharge turns off at 2.00 ns,
the selected wordline rises at 2.52 ns, SAE at 3.40 ns and Q at 4.18 ns,
with 1.15 V of bitline split at SAE (a scratch run of the access schedule on
the whole extracted macro that saved those nodes, design note 12.4). The least
bitline split at the sense enable is 584 mV at tt over 30 mismatch samples
(``sense``, drawn slices extracted), against the 120 mV that the sense
amplifier needs. The wake figures are in the timing table of the sequence
section.

Active power
------------

With reads and writes alternating at 50 MHz, 1.8 V, the macro draws
0.423 mW at tt, or 8.46 pJ a cycle (``active``, whole extracted macro, last
whole sign-off run). It drew 0.298 mW on the extracted bank with the
standard cells as schematics and estimated wires, 0.217 mW before the bank
was drawn, and 0.286 mW before the read timing was placed again (design
note 11.12). The limit is 0.8 mW.

Mismatch
--------

Mismatch runs use fixed seeds, so every figure can be repeated. The
specification's runs are made at tt, and the project repeats them with the
same seeds at the corners where the nominal figure is worst. The results are
given below (last whole sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 46 12 10 14 18

   * - run
     - corner
     - samples
     - limit
     - result
   * - retention QSNM on 0.38 V, extracted cell
     - tt
     - 50
     - 40 mV min
     - 126.1 mV least
   * - retention QSNM on 0.38 V, extracted cell
     - sf_cold
     - 50
     - 40 mV min
     - 57.2 mV least
   * - retention QSNM on 0.38 V, extracted cell
     - fs_hot
     - 50
     - 40 mV min
     - 80.9 mV least
   * - column read errors at the macro's sense timing
     - tt
     - 30
     - 0
     - 0 in every sample
   * - column read errors at the macro's sense timing
     - ss_cold
     - 30
     - 0
     - 0 in every sample
   * - column read errors at the macro's sense timing
     - sf_cold
     - 30
     - 0
     - 0 in every sample
   * - least bitline split at the sense enable
     - tt
     - 30
     - 120 mV min
     - 584 mV
   * - least bitline split at the sense enable
     - ss_cold
     - 30
     - 120 mV min
     - 596 mV
   * - least bitline split at the sense enable
     - sf_cold
     - 30
     - 120 mV min
     - 811 mV

The column bench holds one column of 16 extracted cells with the drawn column
slice, sixteen drawn row slices and both predecoders, all extracted, with
mismatch on every device. It reads each value once from cells set by initial
conditions. At
sf_cold the weakest retention sample holds its two states with 97.0 and
57.2 mV, so the tail comes from the imbalance between the two halves.

Operation at the crossings
==========================

Each block's shortest bench was also run once at the crossings of the
supply, temperature and process ranges that the five corners do not cover
(``make crossings``, outside CI, drawn cell extracted and everything else
schematic). Slow process was taken cold at 1.98 V, fast process hot at
1.62 V, sf hot and fs cold at 1.62 V, each with VRET at 0.38 and 0.42 V. Every
block worked and every row that these benches carry was met. The extreme
figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - least or worst
     - crossing
   * - retention QSNM on VRET
     - 112.8 mV
     - fs cold, 1.62 V, VRET 0.38 V
   * - read QSNM
     - 198.5 mV
     - sf hot, 1.62 V
   * - CLK to Q in the column bench
     - 2.30 ns
     - sf hot, 1.62 V
   * - least bitline split at the sense enable
     - 547 mV
     - fs cold, 1.62 V
   * - SLEEP falling to VVDD at 95% of VDDA
     - 9.10 ns
     - sf hot, 1.62 V, VRET 0.38 V

The read QSNM at sf hot lies below the 210.7 mV of sf_cold, so the worst read
corner is outside the locked set. It still meets the 120 mV row by 78 mV.

The crossings were run again once the bank was drawn, with every drawn block
extracted and with the row slice, predecoder and bank benches added (design
note 7.1). Every block worked there too. The slowest CLK to Q of the column
bench was 2.62 ns at sf hot, the least split at the sense enable 844 mV at
fs cold, and the bank drew at most 7.49 nA (ff hot, 1.62 V). The extreme
figures in the table above come from the earlier run on the schematic
periphery.

Changes from the 45 nm design
=============================

The cell and the switches were carried over from a 45 nm bulk design. The
table below lists what changed in the move to SKY130, and the subsections
give the reason for each change with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - item
     - 45 nm design
     - this macro
   * - pull-ups
     - regular threshold
     - pfet_01v8 0.42/0.25, regular threshold, body on VVDD
   * - pFET wells of the cell
     - on VDDH, reverse biased in retention
     - on VVDD, no bias in retention
   * - power switches
     - two header switches, from VDDH and from the low rail
     - pFET header from VDDA and nfet_01v8 switch from VRET, gate driven to
       VDDH
   * - retention rail
     - 0.3 V
     - 0.4 V
   * - feedback mode
     - Schmitt-trigger mode in retention
     - fixed gate on VRET, raised threshold without hysteresis
   * - access devices
     - minimum length
     - nfet_01v8 0.42/0.35

Pull-up device
--------------

The specification names pfet_01v8_lvt at L 0.35 um for the pull-ups. The
pull-ups are regular pfet_01v8 of 0.42/0.25 instead, which departs from the
specification. With zero gate bias an lvt pull-up leaks 79 nA at ff_hot and
196 nA at fs_hot, while the nfet_01v8 pull-down of the other side carries
only 0.8 to 1.6 nA with 0.38 V on its gate, so the cell cannot hold a state.
With lvt pull-ups the cell keeps no state on 0.38 V or 0.42 V at ff_hot and
fs_hot, and 256 cells draw 6853 nA at ff_hot and 2256 nA at fs_hot on 0.42 V,
against 3.1 and 6.7 nA for the landed cell (``make pullup``, schematic,
design note 1.1). The 45 nm design also used the regular threshold for its
pull-ups. The feedback devices keep pfet_01v8_lvt 1.0/0.35.

Wells
-----

The 45 nm design tied the cell's pFET n-wells to VDDH, so they were reverse
biased in retention. This macro ties them to VVDD, as the specification
requires. The two ties were compared with the well bench (``make wells``),
which runs ``cell_leakage`` and ``qsnm_ret`` on the landed cell and on a
variant whose pull-up and feedback bodies sit on the corner's VDDH
(``benches/cellmode/ulvr_cell_well_vddh.spice``), both schematic. The leakage
is taken on 0.42 V with Q high and the bitlines parked, and for the VDDH tie
it adds the well current that VDDH supplies (``well_leakage``). The results
are given below. The n-well to substrate diode is in neither the schematic
nor the extracted netlists, so its current is missing from both columns.

.. list-table::
   :header-rows: 1
   :widths: 14 15 15 15 15 13 13

   * - corner
     - wells on VVDD, cell (pA)
     - wells on VVDD, 256 cells (nA)
     - wells on VDDH, cell (pA)
     - wells on VDDH, 256 cells (nA)
     - QSNM, VVDD (mV)
     - QSNM, VDDH (mV)
   * - ff_hot
     - 12.1
     - 3.11
     - 5.15
     - 1.32
     - 132.9
     - 62.7
   * - fs_hot
     - 26.3
     - 6.74
     - 1.24
     - 0.317
     - 98.2
     - 132.4
   * - tt
     - 0.241
     - 0.0617
     - 0.192
     - 0.0492
     - 146.7
     - 48.7
   * - ss_cold
     - 0.0144
     - 0.0037
     - 0.0143
     - 0.0037
     - 145.5
     - 44.6
   * - sf_cold
     - 0.131
     - 0.0335
     - state lost
     - state lost
     - 97.9
     - no state

Reverse bias cuts the leakage of the array by a factor of 2.4 at ff_hot and
21 at fs_hot, but it raises the pFET thresholds so far that the pull-ups and
feedback devices lose to the pull-downs on 0.38 V. Only at fs_hot, where the
pFETs are fast, does the bias balance the cell and raise its QSNM. The retention QSNM falls
below the 80 mV row at ff_hot, tt and ss_cold, and at sf_cold the cell is not
bistable (a 108 mV split on 0.42 V, and ``qsnm_ret`` cannot set a state).
Over 50 mismatch samples the least retention QSNM with the VDDH tie is
5.5 mV at ss_cold and 7.3 mV at tt, against 62.9 mV at sf_cold for the VVDD
tie (schematic). With the VVDD tie the array draws at most 6.7 nA, about
3 % of the 200 nA limit, so the VVDD tie is kept.

Power switches
--------------

The 45 nm design fed the cells through two pFET headers. On 0.4 V a pFET
header from VRET with its gate at 0 V would have only 0.4 V of gate drive.
The retention switch is therefore an nfet_01v8 of 2.0/0.15 whose gate is
driven to VDDH, which gives it about 1.4 V of drive. The main header is a
pfet_01v8_hvt of 20 um in its own n-well on VDDA. The switch driver turns the
header off before the retention switch turns on and turns the retention
switch off before the header turns on. The header gate is within 3.0 mV of
VDDH when RETON starts to rise, and the retention switch passes less than
2 fC at wake at every corner (``switch_driver``, schematic, design note 2.3).

Retention rail
--------------

The 45 nm design retained on 0.3 V. SKY130's higher thresholds and wider
spread leave less margin there, so this macro retains on 0.4 V with a range
of 0.38 to 0.42 V. On 0.30 V the extracted cell still keeps 107.7 mV of
retention QSNM at tt (stretch row, last whole sign-off run), and the
schematic cell keeps 48.6 mV at sf_cold and 59.1 mV at fs_hot on 0.30 V
(``make wells``, landed cell). Figure 13 gives the model's retention QSNM of
the extracted cell against the rail from 0.25 to 0.45 V. At sf_cold it falls
to 80.5 mV at 0.35 V and to 11.9 mV at 0.25 V, so 0.38 V leaves a margin of
30 mV on the rail before the 80 mV row is lost at the weakest corner.

Feedback mode
-------------

The specification describes the cell as falling into a Schmitt-trigger mode
as its supply drops. With the feedback gate fixed on VRET, the feedback
device only raises the switching threshold in retention and gives no
hysteresis. Every device of a half cell has its gate on the input or on a
rail, so the Jacobian of the two free nodes is column diagonally dominant and
the transfer curve cannot fold (design note 1.2). The transfer-curve bench
finds at most 0.011 mV of hysteresis at 0.38 V and 0.013 mV at 1.62 V on the
landed cell, and the same order with the feedback gate on VSS or on the
output (``make cellmode``, schematic). A cell with an added Schmitt nFET
shows 27.0 and 96.9 mV, so the bench does find hysteresis where it exists.
The landed cell's feedback device lifts the worst retention QSNM at fs_hot
from 82.3 to 98.2 mV. The Schmitt-trigger mode stays listed as out of reach
with the specification's fixed gate bias.

Access devices
--------------

The access devices were lengthened to 0.42/0.35. In retention they leak
from the high storage node into the parked bitline, and with 0.42/0.25 one
of 50 mismatch samples at sf_cold fell to 18.4 mV of retention QSNM. At
L 0.35 that sample keeps 46.7 mV, and the least of the 50 is 57.2 mV
(``qsnm_ret``, extracted cell, design note 6.5).

Physical design
===============

The bank is the drawn part of the macro: the core, sixteen row slices,
sixteen column slices, two predecoders and the switch driver, placed by
``layout/ulvr_bank.tcl`` in Magic. Each block is a short script of its own,
and the bank joins them by abutment and straight straps. It is DRC clean in
the kit's KLayout deck and in Magic's full rules, and LVS matches it as one
cell against ``spice/ulvr_bank.spice`` (``signoff/ulvr_bank.toml``). The
table below gives each drawn block with its size and its own configuration.

.. list-table::
   :header-rows: 1
   :widths: 24 18 14 44

   * - block
     - size (um)
     - area (um2)
     - contents
   * - ULVR cell
     - 7.00 x 2.535
     - 26.1
     - ten transistors, mirrored halves, n-well on VVDD
   * - core
     - 119.65 x 49.76
     - 5954
     - 16 x 16 cells in a ring of dummy poly, header and retention switch
       along the top
   * - row slice
     - 12.80 x 2.535
     - 41.9
     - row NOR (hvt pull-ups 1.0 um), wordline driver (output pFET 10 um hvt
       in ten fingers, nFET 2.0 um), a track zone for eight predecoded lines
   * - predecoder
     - 9.10 x 8.66
     - 78.8
     - two address inverters, four NAND3 with EN on top
   * - column slice
     - 7.00 x 23.55
     - 164.9
     - precharge, equalise and park, write driver, StrongARM sense amplifier,
       SR latch and output buffer
   * - switch driver
     - 13.00 x 5.00
     - 65.0
     - header and retention switch drivers with the entry and wake detectors
   * - bank
     - 145.8 x 78.0
     - 11374
     - all of the above

The areas are signoff's figures, which count drawn shapes that reach past a
cell's frame (the cell's wells and rails), so the cell reads 26.1 um2 against
its 17.7 um2 frame.

The row slices abut the core's left edge, flipped in turn like the array's
rows, so each wordline joins its driver on metal1 by abutment. Eight metal2
tracks run down over the row slices, and each row takes its low and high
predecoded lines through one via each. The predecoders sit side by side below
the row slices, and their outputs reach the tracks through metal1 jogs in a
channel under row 0. The column slices hang from the core's bottom edge,
mirrored in pairs, so each bitline pair runs straight down in metal2. PREB,
PARK, WREN and SAE cross every column slice on metal1 and are driven from the
left end of column 0. The switch driver sits to the left of the header, with
HDRG level with the header's gate pad and RETON carried over the header on
metal2 to the retention switch.

The periphery rail VDDP is a net of its own. Metal3 straps on the left feed
the row slices and predecoders, and metal3 buses over the column slices'
rails are tied down in every slice. VDDP joins VDDH through one metal3
resistor strap (res_generic_m3, 1.3 by 2.0 um) at the right end of the
column bus. VDDH, VSS and SLEEP reach the switch driver on metal4 straps up
the right side and metal3 lines over the header. The bank's pins are on
metal at its bottom edge, except VDDA on the header, VRET on the core's VRET
bus, and VDDP and VSS on their left straps. The macro's own pins,
straps and abstract are those of its top, below.

The macro's top (``layout/ulvr16x16.tcl``) places the bank with the two
standard-cell blocks of the stock OpenROAD flow below its left end: the
timing block (VDDP) under the predecoders, with its five outputs straight
below the bank's pins, and the always-on block (VDDH) to its left. One
channel of metal3 tracks 0.70 um apart carries the registered address and
data, PARK, SLEEP and the access handshake between them. The column outputs
drop on metal2 to the bottom edge. Room is left empty for the blocks of the
low-voltage mode: right of column 15 for the VDDP header and the VDDM
switches, and a band 12 um tall under the column slices for sixteen output
level shifters at the column pitch. The whole macro is DRC clean in both
decks and LVS matches it as one cell (4653 devices) against
``spice/ulvr16x16.spice`` with the routed blocks' netlists
(``signoff/ulvr16x16_macro.toml``). Magic writes its LEF abstract
(``build/lef/ulvr16x16.lef``), with every pin on its own net's metal and the
rest under obstructions.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - figure
     - value
   * - outline
     - 222.22 x 152.50 um, origin of the bank's coordinates at (102.00, 100.50)
   * - area
     - 33889 um2
   * - bank
     - 145.8 x 78.0 um, 11374 um2
   * - always-on block (ulvr_aon)
     - 60 x 50 um die, 95 cells with taps
   * - timing block (ulvr_timing)
     - 42 x 42 um die, 27 cells with taps

The pins lie on the macro's edges as listed below, with x measured from the
macro's left edge. Signal pins are 0.28 um wide.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 52

   * - pins
     - layer
     - edge
     - position (um)
   * - RDY, RSTN, RET, CLK, EN, WE, A3 to A0, D15 to D0
     - metal2
     - bottom
     - from x = 2.70 in that order, 2.20 apart (D0 at 57.70)
   * - Q0 to Q15
     - metal2
     - bottom
     - under each column, x = 106.705 + 7c (even c) or 104.295 + 7c (odd c)
   * - VDDH, VSS
     - metal4
     - bottom
     - straps at x = 219.4 and 220.8
   * - VDDA, VRET
     - metal4
     - top
     - over the header and the core's VRET bus

Figures
=======

Retention sequence
------------------

Figure 1 shows the retention sequence at tt. A checkerboard is written, RET is
raised, VVDD falls to VRET, and after 1 us of hold RET falls, RDY rises and
every word is read back. Q0 is shown. The hold is cut from the time axis.

.. figure:: retention_waveform.png
   :width: 100%

   Figure 1. Retention sequence at tt, whole extracted macro, at a 0.1 ns
   step (``retention_plot``, ``make plots``).

Butterfly curves
----------------

Figures 2 and 3 show the two half-cell transfer curves of the extracted cell,
one of them mirrored, at tt and at sf_cold where both QSNM figures are
least. Each curve is found by forcing one storage node of a cell and reading
the other, with gmin at 1e-15 (``benches/butterfly.sp``, run by
``make plots``).

.. figure:: butterfly_retention.png
   :width: 50%

   Figure 2. Retention, cell rail and feedback gates on 0.38 V, bitlines
   parked, extracted cell.

.. figure:: butterfly_read.png
   :width: 50%

   Figure 3. Read at 1.62 V, wordline on, bitlines precharged, extracted
   cell.

Layout
------

The cell measures 7.00 by 2.535 um. The p chains of both halves share a
central n-well on VVDD, and rows and columns are mirrored so that neighbours
share contacts, taps and wells. The core places 16 by 16 cells inside a ring
of dummy poly, with the header and the retention switch along the top edge.

.. figure:: ulvr_cell_layout.png
   :width: 60%

   Figure 4. ULVR cell as drawn in Magic (``make pictures``).

.. figure:: ulvr_core_layout.png
   :width: 100%

   Figure 5. Core with the array, the header and the retention switch
   (``make pictures``).

The row slice, predecoder, column slice and switch driver below are drawn at
the array's pitch and joined to the core in the bank (section on physical
design).

.. figure:: ulvr_row_slice_layout.png
   :width: 80%

   Figure 6. Row slice, row NOR and wordline driver at the 2.535 um row
   pitch, the track zone for the predecoded lines on the left.

.. figure:: ulvr_predecoder_layout.png
   :width: 50%

   Figure 7. Predecoder, two address inverters and four NAND3 gates.

.. figure:: ulvr_column_slice_layout.png
   :width: 25%

   Figure 8. Column slice at the 7.00 um column pitch: sense amplifier, SR
   latch and output buffer at the bottom, write driver, precharge and park at
   the top under the bitlines.

.. figure:: ulvr_switch_driver_layout.png
   :width: 50%

   Figure 9. Switch driver in its n-well on VDDH.

.. figure:: ulvr_bank_layout.png
   :width: 100%

   Figure 10. Bank: the core with the row slices on its left, the column
   slices below, the predecoders below the row slices and the switch driver
   beside the header (``make pictures``).

.. figure:: ulvr16x16_layout.png
   :width: 100%

   Figure 11. Whole macro: the bank at the top right, the always-on and
   timing blocks at the bottom left, the channel bus between them and the
   column outputs down to the bottom edge (``make pictures``).

Leakage against temperature
---------------------------

.. figure:: leakage_temperature.png
   :width: 100%

   Figure 12. Retention leakage of the array and both switches from 0 to
   70 C at the process and rails of each corner, from the model
   (``model_temperature`` bench, run by ``make plots``).

Retention QSNM against the rail
-------------------------------

.. figure:: qsnm_retention_rail.png
   :width: 100%

   Figure 13. Retention QSNM of the extracted cell against the retention
   rail at each corner, from the model's transfer curves (``model_qsnm``
   bench, run by ``make plots``). The grey band is the rail's range.

Model of leakage, margins and access
====================================

The Python model (``ulvr/model.py``, bench ``model``) computes the retention
leakage of the array and both switches from the current balance of VVDD. VDDA
supplies the off current of the header. VVDD loses the cells' current and the
retention switch's own junction current, and VRET supplies what the header
does not. The block currents come from runs at the same corner of the
extracted cell (one cell in each state, held 20 ms), the header and the
retention switch. The model is compared with the drawn core in retention,
simulated at the same corner from the settled levels of the block cells. The
figures below come from the ``model`` bench in the last whole sign-off run.
Model figures are marked model, and the reference is the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - one cell from VVDD, model (fA)
     - 236
     - 13.9
     - 11885
     - 128
     - 25511
   * - header off current from VDDA, model (pA)
     - 0.392
     - 0.062
     - 31.1
     - 0.061
     - 33.6
   * - VDDA, model / extracted core (pA)
     - 0.392 / 0.379
     - 0.062 / 0.062
     - 31.1 / 29.5
     - 0.061 / 0.061
     - 33.6 / 32.0
   * - VRET, model / extracted core (nA)
     - 0.0601 / 0.0605
     - 0.00350 / 0.00334
     - 3.012 / 3.013
     - 0.0327 / 0.0334
     - 6.498 / 6.499
   * - sum of both rails, model / extracted core (nA)
     - 0.0605 / 0.0609
     - 0.00356 / 0.00341
     - 3.043 / 3.043
     - 0.0328 / 0.0335
     - 6.531 / 6.531
   * - error of the sum (%)
     - 0.62
     - 4.6
     - 0.004
     - 2.1
     - 0.006
   * - error on VDDA and on VRET (%)
     - 3.5, 0.64
     - 0.29, 4.7
     - 5.4, 0.05
     - 0.70, 2.1
     - 5.0, 0.02

The specification allows 20% on the sum, and the project holds each rail to
20% as well, because a header of the wrong threshold moves VDDA by two orders
while the sum barely moves. At ss_cold the core draws about 3.4 pA, and the
transistor figure there moved by about 30% with the time step and the
analysis (design note 8.2).

The model also gives the static noise margin from the two half-cell transfer
curves of the extracted cell (the largest square in the smaller lobe of the
butterfly) and the read access as the sum of its stages. The stages come from
a read slice that holds the whole periphery with row 0 and column 0 of
extracted cells: clock to wordline, clock to sense enable and sense enable to
output. The bitline split time is the bitline capacitance (from a current
probe on an idle column) times the 120 mV split that the sense rows accept,
over the read current of one cell. The sense enable waits for its delay chain
or for the split, whichever is later. The margins and access times below are
model figures at each corner's own temperature, next to the benches of the
last whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - retention QSNM on 0.38 V, model / ``qsnm_ret`` (mV)
     - 146.7 / 146.7
     - 145.5 / 145.6
     - 133.0 / 133.0
     - 97.8 / 97.8
     - 98.1 / 98.2
   * - read QSNM at 1.62 V, model / ``qsnm_read`` (mV)
     - 262.5 / 263.1
     - 289.1 / 289.7
     - 230.4 / 230.8
     - 210.2 / 210.7
     - 303.6 / 303.6
   * - cell read current, model (uA)
     - 65.7
     - 45.5
     - 84.5
     - 60.6
     - 39.5
   * - bitline capacitance, model (fF)
     - 18.9
     - 19.1
     - 19.5
     - 19.2
     - 19.8
   * - bitline split time for 120 mV, model (ps)
     - 35
     - 50
     - 28
     - 38
     - 60
   * - sense enable margin over the split, model (ns)
     - 0.27
     - 0.40
     - 0.22
     - 0.36
     - 0.29
   * - read access, model (ns)
     - 1.44
     - 2.26
     - 1.11
     - 1.91
     - 1.78

The sense enable comes later than the 120 mV split at every corner, so the
modelled access is set by the delay chain and equals the slice's own clock
to output. The model's read slice runs the extracted predecoder with the
schematic row and column leaf cells, the routed blocks' netlists as kit
schematics and no wires, so it reads 1.92 ns less than the macro's
``access`` bench on the whole extracted macro at ss_cold, 0 C (2.26 against
4.18 ns, table of results). Leakage from 0 to 70 C (figure 11) is a record too long for CI and
comes from the model alone: its block runs repeat at each temperature with the
process and rails of the corner (``model_temperature``). At ff_hot the model
gives 0.019 nA at 0 C and 3.04 nA at 70 C.

Behavioural view
================

The macro has a behavioural SystemVerilog view (``rtl/ulvr16x16.sv``) for
simulation with the rest of a chip. It instantiates the sequencer RTL
(``rtl/ulvr_sequencer.sv``), holds the array as a 16 by 16 memory and follows
the switch driver and VVDD with fixed delays taken at tt. A read drives Q
READ_NS after the sampling edge and a write lands at the falling edge. Q is
unknown from power-up until the first read, because the output latch starts
at mid-rail and is first set by the sense enable. Every word goes unknown
when the retention sequence is broken, that is when the header and the
retention switch conduct together, when VVDD floats for longer than
FLOAT_LIMIT_NS, or when an accepted access meets parked bitlines or an
unsettled VVDD. Each loss is printed with its cause.

The view has no analog timing beyond these delays and models no supply
level, leakage or power. The ports are listed below. They follow the pins of
the subcircuit with buses in place of numbered pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - port
     - direction
     - width
     - in the view
   * - CLK
     - input
     - 1
     - samples EN, WE, A, D and RET on the rising edge
   * - EN, WE
     - input
     - 1
     - access enable and write select, taken only while RDY is high
   * - A
     - input
     - 4
     - word address (A0 to A3)
   * - D
     - input
     - 16
     - write data (D0 to D15)
   * - Q
     - output
     - 16
     - read data (Q0 to Q15), unknown until the first read
   * - RET, RSTN
     - input
     - 1
     - retention request and reset, straight to the sequencer
   * - RDY
     - output
     - 1
     - from the sequencer
   * - VDDH, VDDA, VRET, VSS
     - inout
     - 1
     - supplies, neither read nor driven by the view

The delays are module parameters with the values below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - parameter
     - ns
     - interval
   * - HEADER_OFF_NS
     - 0.34
     - SLEEP rise to HDRG within 0.2 V of VDDA
   * - RETON_ON_NS
     - 0.23
     - HDRG high to RETON above 10 %
   * - RETON_OFF_NS
     - 0.31
     - SLEEP fall to RETON below 10 %
   * - HEADER_ON_NS
     - 0.78
     - RETON low to HDRG 0.2 V below VDDA
   * - VVDD_RISE_NS
     - 5.99
     - header on to VVDD at 95 % of VDDA, from the switch driver bench with
       3 pF on VVDD
   * - FLOAT_LIMIT_NS
     - 1000
     - longest floating VVDD that keeps the data
   * - WORDLINE_NS
     - 1.0
     - sampling edge to the open wordline
   * - READ_NS
     - 2.60
     - sampling edge to Q, the whole macro's read access at tt in the table
       of results; the circuit's Q comes up to 4.18 ns after the edge, the
       access maximum of that table (ss_cold)

The view contains delays and processes that fork at the clock edge, so it is
compiled by Icarus only and never by Yosys:

.. code-block:: console

   iverilog -g2012 -o macro.vvp rtl/ulvr_sequencer.sv rtl/ulvr16x16.sv testbench.sv

Sequencer logic
===============

The sequencer runs in Icarus inside the behavioural view of the previous
section. The self-checking bench walks power-up, entry, 1 us of retention
with the clock stopped, wake and read-back, RET dropped in DRAIN, PARK and
SLEEP, back-to-back requests, accesses on the RET edge, writes attempted
while RDY is low, RET held through reset from ACTIVE and from RETAIN, and
RSTN asserted during a read and a write in ACTIVE, during a write in DRAIN
and in PARK, SLEEP, RETAIN and WAKE. It also checks that Q stays unknown
until the first read. A monitor fails every rise of PARK away from a clock
edge. A reset test drives RSTN with the clock running and RET at both
levels and counts every unknown output other than Q. The figures below come from the ``logic`` bench
(``python3 -m ulvr.logic``) in the last whole sign-off run, and the planted
fault from the same run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - limit
     - result
   * - bench failures
     - 0
     - 0 in 713 checks
   * - outputs unknown after reset
     - 0
     - 0
   * - bench failures with DRAIN skipped on entry (planted fault)
     -
     - 208
   * - bench failures with the reset landing in WAKE (planted fault)
     -
     - 116

Reset puts the sequencer in RESET, which holds RDY low and the park off
through reset, and RDY rises one edge after its release (design notes 9.1
and 9.6).

Physical flow
=============

The standard cells form two blocks, each taken through the stock OpenROAD
flow on sky130hd by ``make blocks`` from a structural netlist of kit cells in
``rtl/``: ``ulvr_aon`` on VDDH with the sequencer, the address, data and
access registers, the accept gates and the register clock gate, and
``ulvr_timing`` on VDDP with the control clock gate, the clear pulse and the
PREB, WLEN, WREN and SAE gates with their delay chains. The delay and
clock-gate instances are kept through placement and repair, no clock tree
is built, and the pins are placed where the top's straps meet them. The
``flow`` bench times each routed block one corner at a time in OpenSTA on
the final netlist with the flow's extracted parasitics, with a 5% derate on
cell and net delays and the clock at 50 MHz. The kit has no Liberty view
inside 0 to 70 C, so the slow corner uses ss at -40 C and 1.60 V and the
fast corner ff at -40 C and 1.95 V. The table gives the ``flow`` bench of
the last whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ulvr_aon
     - ulvr_timing
   * - worst slack, slow (ns)
     - 0.316
     - 0.396
   * - worst slack, fast (ns)
     - 0.148
     - 0.173
   * - route violations
     - 0
     - 0
   * - kept delay cells and clock gates
     - 0 and 1
     - 4 and 1
   * - cells, taps included
     - 95
     - 27

``scripts/def_spice.py`` writes each routed DEF as SPICE with its taps and
fillers. That netlist is the LVS reference of the top, and every macro bench
simulates the whole macro extracted from its layout.

Status
======

The macro meets every binding row of the specification at every corner. Two
items stay open in ``signoff/pending``. The Schmitt-trigger mode is out of
reach with the specification's fixed feedback gate, shown by analysis and
three recorded attempts (section on feedback mode). The pull-ups are
pfet_01v8 and not the specification's pfet_01v8_lvt, with the reason and runs
in the section on the pull-up device. The list also holds the CI wall time and
the review findings that wait for the low-voltage mode (R24 to R28).

Every macro row is met on the whole extracted macro, the bank with both
routed standard-cell blocks and the top's straps, and the drawn blocks meet
their own rows at every corner. The macro is DRC clean, LVS matched and has a
LEF abstract that a SoC can place. On the drawn wires the read takes 4.18 ns
at ss_cold, 0 C, against 2.95 ns on the bank with estimated wires, and SAE
fires with more than 1.1 V of bitline split, because the access register's
clock and the SAE delay cells are slower when drawn (design note 12.4). The
low-voltage mode and the blocks that it needs (VDDP header, VDDM switches
and output level shifters) are not built yet, and room is left for them in
the top.
