# ULVR16X16

ULVR16X16 is a 16-word by 16-bit single-port retention SRAM macro for a SKY130
microcontroller. Its cells keep their data on a 0.4 V retention rail (VRET)
while the main supply of the array is switched off. Each cell is a pair of
cross-coupled dual-mode inverters: a pull-up, two stacked pull-downs and a
feedback pFET whose gate sits on VRET. A wide pFET header feeds the virtual
cell rail (VVDD) from VDDA in active mode, and an nfet_01v8 retention switch
with its gate at VDDH feeds it from VRET in retention. The periphery is a
static NAND-NOR row decoder with inverter wordline drivers, pFET precharge and
equalise with bitline park devices, cross-coupled write drivers, and a clocked
StrongARM sense amplifier on each column. A small sequencer steps the macro
into and out of retention. The datasheet is `doc/datasheet.rst`.

The core (array, header and retention switch), the row and column periphery
and the switch driver are drawn in Magic and joined into one bank,
145.8 by 78.0 um. The sequencer, the input registers and the timing control
are two standard-cell blocks routed by the stock OpenROAD flow: an always-on
block on VDDH and a timing block on the periphery rail VDDP. The top joins
them to the bank in a macro of 222.22 by 152.50 um (33889 um2) with a LEF
abstract (`doc/ulvr16x16_layout.png`).

```
            VDDA          VRET
             |              |
        [main header]  [retention switch]        RET, RSTN
             |              |                        |
             +----- VVDD ---+               [sequencer] --> RDY
                     |                           |  sleep, park
 CLK, EN, WE, A, D --> [input registers] --> [timing control] --> PREB, WLEN, SAE, WREN
                     |                           |
                [row decoder + WL drivers] --> WL[15:0] --> [16 x 16 ULVR array]
                                                              |  BL/BLB[15:0]
 registered D --> [write drivers]  [precharge, equalise, park] -+
                              [StrongARM sense amps + SR latches] --> Q[15:0]
```

## 1 Results

The tables below give the figures of the last whole sign-off run (`.ci/run`
in a fresh clone of commit 0ed9453 beside the shared folder, empty HOME, on
eight cores), which calls `make test` and so `signoff run` on each
configuration in signoff/. The leakage figures come from the run of the next
commit (ac32f63, same checks, five runs at a time beside the datasheet's
retention run). They are the currents at the end of the leakage bench's 400
us hold (design note 12.6); in the first microseconds after entry VRET takes
current back from the array. The other figures of that run matched those of
0ed9453, and every configuration ended `SIGNOFF PASS` in 3366 s. Every block
is drawn in Magic or routed by OpenROAD and judged on its extracted netlist
(capacitance only), and every macro row runs on the whole macro extracted
from its layout: the bank, the always-on and timing blocks and the top's
straps. signoff still labels the macro rows 'schematic', because the next
stage on each output (a kit inv_4 in the bench) is not drawn.

The first table gives each row at every corner.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| checkerboard_retention, bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| first_read_after_wake (ns) | 100 max | 62.2 | 64.1 | 61.5 | 63.3 | 62.8 |
| read_access at 0 C (ns) | 5 max | 2.60 | 4.18 | 1.89 | 3.52 | 3.14 |
| read_access at 70 C (ns) | 5 max | 2.58 | 3.97 | 1.95 | 3.25 | 3.12 |
| read_qsnm at 1.62 V (mV), extracted cell | 120 min | 263.1 | 289.7 | 230.8 | 210.7 | 303.6 |
| retention_qsnm on 0.38 V (mV), extracted cell | 80 min | 146.7 | 145.6 | 133.0 | 97.8 | 98.2 |
| retention_leakage, array and both switches (nA) | 200 max | 0.061 | 0.003 | 3.04 | 0.021 | 6.53 |
| VDDH current in retention (nA) | | 0.94 | 0.21 | 15.3 | 0.33 | 5.19 |
| macro_retention_leakage, all three rails (nA) | 200 max | 1.00 | 0.22 | 18.3 | 0.35 | 11.7 |
| VVDD minus VRET before wake (mV) | 10 max | 0.034 | 0.066 | 0.001 | 0.051 | 0.002 |
| largest parked bitline (mV) | 10 max | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| VRET charge at wake, whole macro (pC) | | 1.21 | 0.96 | 1.46 | 0.92 | 1.17 |
| core_retention_leakage, core alone (nA) | 200 max | 0.060 | 0.0011 | 3.04 | 0.012 | 6.53 |

At the cold corners the array and switches draw a few picoamperes, at the
resolution of a transient through the bench's supply feed (design note 8.2).
The VRET charge at wake is the channel charge of the 512 feedback devices,
whose gates sit on VRET (design note 2.3). Against the last run on the
extracted bank with the hand netlist of the control and estimated wires,
read access at ss_cold, 0 C rose from 2.96 to 4.18 ns and active power at tt
from 0.298 to 0.423 mW, which adds the drawn blocks and wires and was not
split by block. The access register now leaves on the register clock
of the always-on block, and the drawn delay cells place SAE later, so the
bitlines split by more than 1.1 V before SAE (design note 12.4). The first
read after wake at ss_cold rose from 62.8 to 64.1 ns, and the leakage of the
whole macro at ff_hot from 16.7 to 18.3 nA, most of it the always-on block's
flip-flops on VDDH. The kit's ss model of the hold buffer dlygate4sd3_1 drew
1.9 uA at ss_cold before the flow barred that cell (design note 12.5).

The second table gives the rows that are judged at the typical corner only.

| row | limit | figure |
|---|---|---|
| function_typical, bit errors | 0 | 0 |
| read_mismatch, 30 samples, read errors | 0 | 0 in every sample |
| retention_qsnm_mismatch, 50 samples on 0.38 V, extracted cell | 40 mV min | 126.1 mV least |
| retention_qsnm_300mv (stretch), extracted cell | 40 mV min | 107.7 mV |
| least bitline split at SAE over the 30 samples (mV) | 120 min | 584 |
| active_power at 1.8 V, 50 MHz | 0.8 mW max | 0.423 mW |
| sequencer_bench_failures, Icarus | 0 | 0 of 713 checks |
| sequencer_reset_unknowns, Icarus | 0 | 0 |
| sequencer_route_violations, both blocks, OpenROAD on sky130hd | 0 | 0 |
| kept delay cells and clock gates (timing, always-on) | 4, 1 and 1 | 4, 1 and 1 |
| sequencer_slack_slow, worse block, ss -40 C 1.60 V, 5% derate (ns) | 0 min | 0.396 (hold) |
| sequencer_slack_fast, worse block, ff -40 C 1.95 V, 5% derate (ns) | 0 min | 0.145 (hold) |

The project's own rows repeat both mismatch runs at the worst corners with
the same seeds. The column bench runs the drawn row and column slices and
predecoders, extracted, with sixteen extracted cells on its bitlines.

| row | corner | limit | figure |
|---|---|---|---|
| retention_qsnm_mismatch_worst, 50 samples, extracted cell | sf_cold | 40 mV min | 57.2 mV least |
| retention_qsnm_mismatch_worst, 50 samples, extracted cell | fs_hot | 40 mV min | 80.9 mV least |
| read_mismatch_worst, 30 samples, read errors | ss_cold | 0 | 0 in every sample |
| read_mismatch_worst, 30 samples, read errors | sf_cold | 0 | 0 in every sample |
| read_split, least bitline split at SAE | ss_cold | 120 mV min | 596 mV |
| read_split, least bitline split at SAE | sf_cold | 120 mV min | 811 mV |

The drawn blocks each have a configuration of kind analog with one short row
at every corner. The table gives their size, their row and its figures.

| block (configuration) | size (um) | area (um2) | row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| row slice (`ulvr_row_slice`) | 12.80 x 2.535 | 41.9 | wordline_rise, RS to WL at 90% (ns) | 0.4 max | 0.203 | 0.332 | 0.152 | 0.293 | 0.239 |
| predecoder (`ulvr_predecoder`) | 9.10 x 8.66 | 78.8 | predecode_delay, slowest address edge (ns) | 0.4 max | 0.225 | 0.349 | 0.183 | 0.316 | 0.275 |
| column slice (`ulvr_column_slice`) | 7.00 x 23.55 | 164.9 | column_read_errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| | | | least split at SAE (mV) | | 527 | 556 | 583 | 729 | 336 |
| switch driver (`ulvr_switch_driver`) | 13.00 x 5.00 | 65.0 | switch_vvdd_wake, VVDD one cycle after wake (%) | 95 min | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| | | | switch_off_before_header (ns) | 0 min | 1.08 | 1.93 | 0.74 | 1.58 | 1.59 |
| | | | switch_header_gate_at_reton (mV) | 200 max | -4.8 | -6.0 | -3.7 | -5.9 | -3.7 |
| | | | switch_wake_vret_charge (fC) | 100 max | -0.88 | -0.64 | -1.14 | -0.75 | -0.70 |
| macro (`ulvr16x16_macro`) | 222.22 x 152.50 | 33889 | drawn_macro_retention_leakage, three rails (nA) | 200 max | 1.35 | 0.54 | 18.1 | 0.73 | 11.6 |
| bank (`ulvr_bank`) | 145.8 x 78.0 | 11374 | bank_retention_leakage, three rails (nA) | 100 max | 0.55 | 0.098 | 11.7 | 0.15 | 9.12 |
| core (`ulvr_core`) | 119.65 x 49.76 | 5954 | core_retention_leakage (nA) | 200 max | 0.060 | 0.0011 | 3.04 | 0.012 | 6.53 |
| cell (`ulvr_cell`) | 7.00 x 2.535 | 26.1 | retention_qsnm (mV) | 80 min | 146.7 | 145.6 | 133.0 | 97.8 | 98.2 |

The switch driver's rows run on the extracted driver, header and retention
switch. The header gate sits 4 to 6 mV above VDDA when RETON starts to rise
(negative gap), printed as it is. The bank row's limit is the budget of the
array, both switches and the custom periphery (40 + 60 nA, architecture
section 5). The areas are signoff's figures, which count the drawn shapes
that reach past a cell's frame.

The Python model (`ulvr/model.py`, bench `model`) computes the retention
leakage of the array and both switches from the current balance of VVDD with
block currents of the extracted cell, the header and the retention switch at
each corner, and compares it with the drawn core simulated at the same corner.
The specification's row holds the sum of both rails to 20%, and the project's
rows hold each rail to 20% too. Its read path runs the extracted predecoder
with the schematic row and column leaf cells.

| row (model against the extracted core) | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| model_leakage_agreement, sum of both rails (%) | 20 max | 0.61 | 4.0 | 0.005 | 2.2 | 0.006 |
| model_vdda_agreement (%) | 20 max | 3.5 | 0.28 | 5.4 | 0.69 | 5.0 |
| model_vret_agreement (%) | 20 max | 0.63 | 4.0 | 0.05 | 2.2 | 0.02 |
| read access, model, at the corner's temperature (ns) | | 1.48 | 2.34 | 1.14 | 1.96 | 1.83 |

With CLK left running at 50 MHz through retention, the clock-gate cells keep
the register and control clocks still and the whole macro draws 3.87 uA at
ff_hot (`make clockrun`, extracted core, before the access devices were
lengthened and before the bank was drawn). The 200 nA figures hold with CLK
stopped.

## 2 Building and testing

Two commands do all the set-up and work on a machine of the project's kind
(SKY130 under `PDK_ROOT`, ngspice, xschem, Magic, Yosys, Icarus Verilog and
signoff on the path):

```
make          # netlists, routes the standard-cell blocks, draws everything, then runs the retention bench at tt
make test     # the pytest tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `.ci/run`
installs the system packages that it needs and calls `make test`.
`make sim BENCH=qsnm_ret CORNER=fs_hot` runs one bench at one corner, and
`make pictures` redraws the layout pictures in doc/ (cell, core, row slice,
predecoder, column slice, switch driver, bank and the whole macro).
`make blocks` takes the always-on and timing blocks through the stock
OpenROAD flow into `build/blocks` and writes their routed netlists as SPICE. These records run outside
CI, and their last results are in the design notes:

| target | what it runs |
|---|---|
| `make clockrun` | leakage bench at ff_hot with CLK running at 50 MHz through retention (note 5.7) |
| `make cellmode` | the cell benches on the landed cell and its feedback variants (note 1.2) |
| `make pullup` | the cell with pfet_01v8_lvt pull-ups at ff_hot and fs_hot (note 1.1) |
| `make crossings` | the short block benches at the crossings of the ranges (section 7) |
| `make wells` | the cell with its pFET wells on VDDH against the landed cell, five corners (datasheet, wells) |
| `make plots` | the datasheet plots: retention waveform at tt on the whole extracted macro at a 0.1 ns step, butterfly curves, model leakage from 0 to 70 C and model retention QSNM from 0.25 to 0.45 V |
| `make flow` | the `flow` bench's judgement of the routed blocks: route violations, kept cells and slack at both corners |

## 3 Sign-off

The project needs `signoff`, the sign-off command of this machine kind. It
judges nine configurations. `signoff/ulvr16x16.toml` includes the locked
limits `signoff/ulvr16x16.limits.toml` and holds every bench and row of the
macro, with the drawn blocks given their layouts so that they are simulated
extracted. Each drawn block has a configuration of kind analog of its own,
with DRC in both decks, LVS, extraction and one short row at every corner:
`ulvr_cell`, `ulvr_core`, `ulvr_row_slice`, `ulvr_predecoder`,
`ulvr_column_slice`, `ulvr_switch_driver` (with the header and retention
switch as cells) and `ulvr_bank`. `signoff/ulvr16x16_macro.toml` judges the
macro's top layout, the bank with both routed standard-cell blocks, for DRC,
LVS and its LEF abstract (design note 13), with one short row on the whole
extracted macro at every corner, its retention leakage from preset cells
(`macro_leakage`). The model, the sequencer's Icarus bench and
the OpenROAD flow of the standard-cell blocks are command benches of `signoff/ulvr16x16.toml` (`model`,
`logic`, `flow`), the last two with no corners. Only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending` with its reason. The last CI run
(0ed9453) ended `SIGNOFF PASS` on all nine, and `make test` closes its log
with the list in `signoff/pending`.

Seven planted faults are `[[fault]]` entries, each a patch in `tests/faults/`
that signoff applies to a copy of the project. The last CI run caught every
one, as the table shows.

| patch | configuration | slip | caught by |
|---|---|---|---|
| `wake_detector_on_retonb.patch` | `ulvr_switch_driver` | wake detector of the switch driver on RETONB, in its schematic and layout alike | `switch_vvdd_wake` on the extracted driver, 21.2 to 23.4% against 95% min, every corner |
| `header_regular_vt.patch` | `ulvr16x16` | header fingers placed as regular-threshold pFETs | `model_vdda_agreement`, 5596 to 742101% against 20% max, every corner |
| `cell_feedback_regular_vt.patch` | `ulvr_cell` | feedback device drawn without its lvt implant | LVS |
| `bank_row_via_one_track_off.patch` | `ulvr_bank` | row 6 joined to the predecoded track one pitch off (PL3 in place of PL2) | LVS, nets PL0 to PL3 unmatched |
| `sequencer_skips_drain.patch` | `ulvr16x16` | sequencer goes from ACTIVE straight to PARK | `sequencer_bench_failures`, 208 failed checks |
| `sequencer_reset_parks.patch` | `ulvr16x16` | sequencer's reset lands in WAKE, which parks the bitlines at once | `sequencer_bench_failures`, 116 failed checks |
| `top_dr5_strap_one_track_off.patch` | `ulvr16x16_macro` | the bank's DR5 strap lands on the DR6 track of the channel | LVS, DR nets unmatched |

## 4 Open items

The Schmitt-trigger mode of the cell is out of reach with the
specification's fixed feedback gate, shown by the analysis and three recorded
attempts of design note 1.2. The pull-ups are pfet_01v8 and not the
specification's pfet_01v8_lvt, for the reasons and runs of design note 1.1,
which the datasheet also records. The whole CI run takes longer than its
30-minute aim on eight cores, and on two cores its CPU time points past CI's
120-minute limit (`ci-wall-time`, section 5). The
review findings R24 to R28 wait for the low-voltage mode, for which the top
leaves room. Each has its row in `signoff/pending`.

## 5 CPU time

The table gives the CPU time of one run of each bench in two `.ci/run`s on
eight cores: of the commit that cut the benches (88273d0, extracted bank,
hand netlist of the control) and of 0ed9453 (whole extracted macro). Each
figure is the time from the first to the last file of its run folder (one
ngspice thread a run, six runs side by side, so each run is slower than it
would be alone). A macro run on the whole extracted macro holds 3.47 GiB
(resident size of the largest process of the CI run), so `make signoff` runs
at most one run for every 3.6 GiB of memory and one for each core that it may
use (`os.sched_getaffinity`), six on this 24 GB machine with eight cores.

| bench | runs in a sign-off | bank (88273d0) | whole macro (0ed9453) |
|---|---|---|---|
| retention | 5 | 10.2 min (mean), 11.6 min (sf_cold) | 13.0 min (mean), 13.7 min (sf_cold) |
| leakage | 5 | 4.4 min (mean), 4.6 min (sf_cold) | 6.1 min (mean), 6.5 min (ss_cold) |
| access | 10 | 4.4 min (mean), 4.8 min (tt, 70 C) | 5.0 min (mean), 5.2 min (tt, 70 C) |
| active | 1 | 3.2 min | 4.5 min |
| model | 5, and 5 more for its planted fault | 1.8 min | 2.7 min |
| macro_leakage (`ulvr16x16_macro`) | 5 | | 2.9 min |
| sense | 90 | 16 s | 17 s |
| qsnm_ret | 156 | 0.9 s | 1.1 s |
| qsnm_read | 5 | 1.0 s | 0.9 s |
| logic | 1, and 2 more for its planted faults | 0.2 s | 0.3 s |
| flow | 1 | 80 s (flow and timing) | 3 s (timing; the flow runs once in `make blocks`, 199 s) |
| bank_leakage (`ulvr_bank`) | 5 | 28 s | 31 s |
| core_leakage (`ulvr_core`) | 5 | 36 s | 34 s |
| column_read (`ulvr_column_slice`) | 5 | 49 s | 42 s |
| predecoder (`ulvr_predecoder`) | 5 | 16 s | 20 s |
| switch_driver (`ulvr_switch_driver`) | 5, and 5 more for its planted fault | 11 s | 12 s |
| row_slice (`ulvr_row_slice`) | 5 | 4 s | 5 s |

Every macro run now loads the two routed blocks and the top's wires, and the
model's read slice runs both blocks through their reset, so the macro
benches take 30 to 50% longer each. The whole run came to 240 CPU minutes
(the `user` and `system` time of `.ci/run`), against 177 before. On eight
cores (fresh clone of 0ed9453, empty HOME) it took 3050 s of wall time,
against 2140 s, 21 minutes over the 30-minute aim. ulvr16x16 took 1944 s for
its rows and 464 s for its planted faults. The run was not repeated held to
two cores. Two runs at a time would need at least 120 minutes for 240 CPU
minutes, so it would reach CI's 120-minute limit, and `ci-wall-time` stays
in `signoff/pending`. The last run held to two cores was of 88273d0, before
the macro was drawn: 5696 s (95 minutes) and 173 CPU minutes.

The commit that adds the behavioural view (`rtl/ulvr16x16.sv`, which the
logic bench now runs in place of its own macro model) and documents the runs
above was run once more on eight cores in a fresh clone with an empty HOME
(6b91484). It took 2156 s and 177 CPU minutes, every configuration ended
`SIGNOFF PASS`, the logic bench made 713 checks with none failed, and every
other figure matched the run of 88273d0.
