=====================================
ULVR16X16 design review findings
=====================================

1 Findings on the plan
======================

The plan was reviewed against the specification before design work began, and
again later on a second reading. Each finding below was worked through with a
concrete case, and each has a test or bench that covers it. The table lists the
failing case, its severity, the fix and the covering test or run. Findings
marked S came from the project's own runs and waveforms rather than from a
reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - PARK at ff, 1.98 V, 70 C: the write driver's restore pair fights the
       park devices, the bitlines sit at 0.1 to 0.25 V and VDDH draws mA.
     - high
     - The restore pair is fed through a pFET that conducts only while WREN
       is high.
     - leakage bench prints ``vddh_na`` and ``bitline_park_mv`` (largest
       parked bitline) at every corner.
   * - R2
     - A write whose D changes just after the edge stores the next cycle's
       data, because the wordline opens 1.6 ns after CLK.
     - high
     - D is registered with A, WE and EN in ``ulvr_control``.
     - retention, access and active benches change every input 0.5 ns after
       each rising edge (``ulvr/stimulus.py``).
   * - R3
     - A slewed header gate overlaps the retention switch at entry, and
       VVDD's charge lands on VRET.
     - medium
     - The switch driver turns the header off hard and on slowly, and RETON
       rises only once the header gate is within 0.2 V of VDDH.
     - retention bench feeds VRET through 10 ohm and 1 nF and prints
       ``vret_peak_mv`` (422.7 mV at ff_hot on 0.42 V) and
       ``vret_sink_peak_ua`` (268 uA at ff_hot), whole extracted macro,
       sign-off run of commit 5cd0903. ``benches/switch_driver.sp`` prints
       the dead times. VVDD's charge above VRET still enters VRET through
       the retention switch at entry, so the VRET source must sink current
       (datasheet, retention charge).
   * - R4
     - The feedback device cannot hold the PD1-PD2 node at fs, 70 C, so the
       hysteresis is lost in retention.
     - high
     - FB 1.0/0.35 lvt, PD1 0.84/0.30, PD2 0.84/0.50, AX 0.42/0.25 (0.42/0.35
       since design note 6.5). The node
       holds at 373 to 380 mV on 0.38 V at every corner, so the fallback was
       not taken. The bench finds no hysteresis at all (design note 1.2),
       which stays open.
     - ``benches/cell_vtc.sp`` (trip points and hysteresis at every corner)
       and ``qsnm_ret``, which prints ``node_mv``.
   * - R5
     - An access sampled on the RET edge is destroyed by PARK.
     - high
     - DRAIN state lets that access complete before PARK.
     - retention bench writes word 15 on the RET edge and reads it after
       wake.
   * - R6
     - ngspice's default gmin shunts the PD1-PD2 node at 0 C.
     - high
     - Every retention run sets gmin to 1e-15.
     - ``qsnm_ret`` prints ``node_mv``. A recorded run with gmin at 1e-16
       moved retention QSNM from 96.833 to 96.885 mV at sf_cold and by less
       than 0.01 mV at tt (schematic).
   * - R7
     - The sign-off run did not fit a two-core machine.
     - high
     - 120 CPU-minute budget, clock stopped during the hold, one read per
       value in the sense bench.
     - README keeps the CPU time of each bench and the last CI wall time.
   * - R8
     - A short leakage window measures node settling, not leakage.
     - high
     - Leakage is taken once two successive 1 us averages agree within 2%.
     - leakage bench prints every window average (``window1_na`` on) and
       fails when no two agree.
   * - R9
     - The model counts the header current twice.
     - medium
     - The model keeps the current balance of VVDD and compares each rail.
     - ``model`` bench prints the model and the drawn core for VDDA, VRET
       and their sum at every corner, held by ``model_leakage_agreement``,
       ``model_vdda_agreement`` and ``model_vret_agreement``.
   * - S1
     - The retention switch never turns on, VVDD floats near VDDH on its
       own charge, and every retention row still passes.
     - high
     - VVDD is measured against VRET just before wake.
     - retention and leakage benches print ``vvdd_offset_mv``, held to
       10 mV by the project's row ``vvdd_at_vret``.
   * - S2
     - The periphery on VDDH leaked 3.4 to 4.1 uA in retention at ff_hot, so
       the whole macro exceeded the 200 nA main figure while the row passed.
     - high
     - Superseded by R15.
     - see R15.
   * - R10
     - The dual-mode inverter shows no hysteresis at any corner, at 0.38 V
       or at 1.62 V, so the Schmitt-trigger mode of the plan is absent.
     - high
     - None with a fixed gate. The half cell's Jacobian is column diagonally
       dominant at every bias, so its curve cannot fold (design note 1.2).
       The feedback gate stays on VRET, the fixed-gate cell with the best
       worst-corner retention QSNM (97.9 mV, against 85.5 mV with the gate
       on VSS). cell-hysteresis is pending as shown out of reach.
     - ``make cellmode``: ``cell_vtc``, ``qsnm_ret``, ``qsnm_read`` and
       ``cell_leakage`` on the landed cell, the gate on VSS and the gate on
       the output, with the cell without feedback and a Schmitt nFET cell
       beside them (schematic). The Schmitt cell shows 27.0 mV at 0.38 V,
       so the bench sees hysteresis where it exists.
   * - R11
     - The leakage bench always retained with zeros in the address and data
       registers, so a last access to word 15 with 0xFFFF could add about
       350 nA unseen.
     - high
     - Address and data registers are cleared from PARK to WAKE, and pFETs
       were chosen from the schematics, not from one measured state.
     - leakage bench at every corner: reads word 0 on the request edge and
       holds every pin at one through the hold (``entry_read_errors``,
       ``macro_na``).
   * - R12
     - A clock left running in retention costs about 31 uA through the flops
       of the timing control.
     - medium
     - Register and control clocks pass through dlclkp clock-gate cells that
       close from PARK to WAKE.
     - ``make clockrun``: the leakage bench at ff_hot with CLK running at
       50 MHz, outside CI, recorded in design note 5.7.
   * - R13
     - The sign-off run outgrows its CPU budget.
     - medium
     - The leakage bench sets the checkerboard by initial conditions and
       enters retention at the sixth clock edge, keeping the 400 us hold and
       the 2% rule.
     - README table of CPU times and the wall time of the last CI run.
   * - R14
     - PU and AX are 0.42 um wide, so two fingers of 0.21 um would break the
       minimum diffusion width and have no model bin, and no
       common-centroid cell can be drawn.
     - low
     - The halves are mirror images with the same device orientation and
       surroundings, and dummy poly surrounds the array.
     - drc and lvs of ``signoff/ulvr_cell.toml`` and
       ``signoff/ulvr_core.toml``.
   * - R15
     - The whole macro leaked 20 times its main figure through regular pFETs
       of the periphery.
     - high
     - Every custom periphery pFET whose gate is not held low in every
       retention state is pfet_01v8_hvt (design note 3.3).
     - the project's row ``macro_retention_leakage`` on the leakage bench at
       every corner, with ``read_access`` at ss_cold still met. The
       switch driver's own VDDH current in retention fell from 95.2 to
       0.089 nA at ff_hot (``switch_driver``, schematic).
   * - R16
     - lvt pull-ups leak 70 to 185 nA a device at ff and fs, 70 C, and the
       cell is not bistable on 0.38 V.
     - high
     - Regular pfet_01v8 0.42/0.25 pull-ups. cell-pullup-device stays
       pending until the datasheet records the change.
     - ``make pullup``: with lvt pull-ups the cell keeps no state at ff_hot
       or fs_hot on 0.38 V, and 256 cells draw 6.85 uA (ff_hot) and 2.26 uA
       (fs_hot) on 0.42 V (schematic, design note 1.1).
   * - R17
     - At wake about 1 pC flows into VRET at every corner (1.2 pC and a
       90 uA peak at ff_hot, 0.74 pC at sf_cold), read from the retention
       bench's VRET current.
     - medium
     - The charge is the channel charge of the cells' feedback gates on
       VRET, not a switch overlap, since the retention switch passes
       -0.002 pC at wake (design note 2.3). The header pull-down now waits
       for a detector on RETON that is skewed low.
     - retention bench prints ``wake_vret_charge_pc`` with no row.
       ``benches/switch_driver.sp`` prints the switch's own charge at every
       corner, held within 0.1 pC by ``switch_wake_vret_charge``, with
       ``switch_off_before_header``. The planted fault
       ``tests/faults/wake_detector_on_retonb.patch`` fails
       ``switch_vvdd_wake``.
   * - S3
     - A reset in RETAIN sent the sequencer straight to ACTIVE, so RDY rose
       with SLEEP's fall and the next edge could take an access into a VVDD
       still 6 ns from settled at tt.
     - high
     - The state register resets into WAKE, so RDY stays low through reset
       and rises one edge after release (design note 9.1).
     - logic bench (``logic.bench_failures``) asserts RSTN in RETAIN with
       RET held and counts every edge with RDY high and VVDD unsettled.
   * - S4
     - The header schematic (one device, ``nf=8``) leaked up to 40% less
       than the drawn fingers, so the model's VDDA current was off by 26%
       at fs_hot.
     - medium
     - Eight separate 2.5/0.15 fingers in the schematic, as drawn (design
       note 8.1).
     - ``model_vdda_agreement`` at every corner, and LVS of
       ``signoff/ulvr_core.toml``.
   * - S5
     - A header of the wrong threshold moves VDDA by more than a factor of
       100 at sf_cold while the sum of magnitudes moves by 2%, because the
       header current only displaces VRET current in the VVDD balance.
     - medium
     - Each rail of the model is held to 20% of the drawn core.
     - planted fault ``tests/faults/header_regular_vt.patch`` fails
       ``model_vdda_agreement`` at every corner.
   * - S6
     - At ss_cold the drawn core draws about 3.5 pA, and its figure moved
       from 1.3 to 4.0 pA with the feed, the time step and the analysis.
     - low
     - The model's core run takes its rails straight from their sources and
       starts from the block cells' settled levels. The spread is recorded
       as the uncertainty of the transistor figure there (design note 8.2).
     - ``model`` bench prints ``core_vret_na`` with the check of two
       successive 1 us windows, and fails when they differ by more than 2%.

2 Findings on the drawn macro
=============================

The plan for the drawn macro was reviewed in the same way, by a reader who
had no part in it, against the landed layout, netlists and configurations.
R18 to R20 concern the control blocks and the top, and R21 and R22 the
bank.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - The stock flow's timing-driven placement removes buffer-function
       cells, and with them the SAE delay chain, the late WLEN and the
       register clear pulse, which no slack figure sees.
     - high
     - ``flow/common/dont_touch.tcl`` marks the named delay and clock-gate
       instances and their nets before the floorplan's repair and again
       before global placement, and port buffering is off (design note
       12.2).
     - ``flow`` bench: the kept cells counted in each final database, held
       by the rows ``timing_delay_cells_kept`` (4), ``timing_clock_gates_kept``
       (1) and ``aon_clock_gates_kept`` (1), and every read row on the
       whole extracted macro.
   * - R19
     - The top's LVS would compare the routed blocks with a hand netlist
       that they no longer match, after port, hold and repair buffers,
       taps and fillers were added.
     - high
     - ``scripts/def_spice.py`` writes each routed DEF as SPICE with its
       taps and fillers as placed. It is the LVS reference of the top and
       the netlist of the blocks in every simulation (design note 12.3).
     - LVS of ``ulvr16x16`` in ``signoff/ulvr16x16_macro.toml`` (4653
       devices, unique match), and ``tests/test_def_spice.py``. The first
       LVS found the PARK port of the always-on block open, which the
       converter now joins (design note 13.2).
   * - R20
     - One block of the stock flow has one supply, so the sequencer would
       share the periphery rail.
     - medium
     - Two blocks: ``ulvr_aon`` on VDDH with the sequencer, the input and
       accept registers and their clock gate, and ``ulvr_timing`` on VDDP.
       The top joins the timing block's supply to the bank's VDDP bus only.
       The level shifters on signals that leave VDDP come with the
       low-voltage mode.
     - LVS of the top, which matches each block's supply net, and the
       retention and leakage benches on the whole extracted macro, which
       read VDDH apart.
   * - R21
     - Once the switch driver is drawn, its row runs on the extracted
       driver, so a slip planted in the schematic alone leaves the
       extraction unchanged and the planted fault counts as missed.
     - medium
     - A circuit slip in a drawn block is planted in its schematic and its
       layout script alike, so LVS still matches and the row on the
       extraction must catch it.
     - ``tests/faults/wake_detector_on_retonb.patch`` moves the wake
       detector's gates from RETON to RETONB in
       ``xschem/ulvr_switch_driver.sch`` and ``layout/ulvr_switch_driver.tcl``
       and is a fault of ``signoff/ulvr_switch_driver.toml``, where
       ``switch_vvdd_wake`` reads 21.2 to 23.4% against 95% at every corner.
   * - R22
     - The whole run already took about 145 CPU minutes and 1642 s on eight
       cores before the bank, and the extracted periphery and the whole-bank
       DRC, LVS and extraction add to every macro run.
     - medium
     - One retention run at ff_hot on the extracted bank was timed first
       (11.7 CPU minutes against 9.6 on the extracted core). The cuts that
       shorten only what a bench simulates beyond its row were then tried
       (design note 11.10): the column read without its write, and wider
       step limits on the retention and active benches. The overrun of the
       30-minute aim on eight cores is recorded in the README.
     - README section 5, with the CPU time of each bench and the wall time
       of one CI run of the same commit on eight cores and one held to two
       cores. The overrun stays in ``signoff/pending`` (``ci-wall-time``).

3 Findings on the bank as drawn and the low-voltage mode
========================================================

The drawn bank was reviewed again with its sign-off run profiled, and the
plan of the low-voltage mode was read by a reviewer who had no part in it.
R23, R25 and R26 are answered now. R24, R27 and R28 concern the
low-voltage mode and are answered with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - The whole run took 2758 s on eight cores and about 227 CPU minutes,
       over the 30-minute aim, and a macro run is almost all transient: a
       retention run at tt spent 472 of its 739 CPU seconds loading devices.
     - medium
     - Each macro bench was profiled with ``rusage all`` and run with device
       bypass at tt and at the corner of its worst figure. The retention,
       access and active benches keep bypass, which saves 10 to 15% of each
       run. The leakage bench keeps neither bypass, which disturbs its slow
       settling, nor a hold that stops once settled, and the operating point
       that its initial conditions made slow is gone, because the leakage,
       bank and core benches and the model now hold the checkerboard through
       switches that open before the first edge (design notes 11.11 and
       11.13). The overrun of the aim is recorded in the README and in
       ``signoff/pending``.
     - Design notes 11.11 and 11.13, with the profile and the tables of CPU
       time and figures before and after, and the README's CPU time of each
       bench and wall time of CI.
   * - R25
     - Input registers on VDDP capture late at a lower periphery rail.
     - high
     - The address, data and access registers and their clock gate sit in
       ``ulvr_aon`` on VDDH, and only registered signals (AR, DR, ACCESS,
       WRITE_ACCESS, PARK) enter VDDP (design note 12.1).
     - LVS of the top, with the registers in the always-on block's netlist
       on VDDH. The low-voltage checkerboard with inputs changing 0.15 ns
       after each edge comes with the low-voltage mode.
   * - R26
     - RSTN cleared the reset synchroniser at once and the state register
       landed in WAKE, whose PARK bit is set, so the park devices could
       empty both bitlines under the wordline of an access accepted at the
       last edge.
     - medium
     - The reset lands in RESET, with RDY, PARK and SLEEP low, and leaves
       for ACTIVE one edge after release. PARK rises only at a clock edge
       and the access in flight completes (design note 9.6).
     - ``logic`` bench: a monitor fails every rise of PARK away from a clock
       edge, and RSTN is asserted during a read and a write in ACTIVE, a
       write in DRAIN and in PARK, SLEEP, RETAIN and WAKE, each followed by
       a read of every word. Planted fault
       ``tests/faults/sequencer_reset_parks.patch``. The run at VDDM comes
       with the low-voltage mode.
