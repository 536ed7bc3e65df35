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
in a fresh clone, which calls `make test` and so `signoff run` on each
configuration in signoff/). The cell
and the core (array, main header and retention switch) are drawn in Magic and
judged on their extracted netlists (capacitance only). The QSNM rows run on
the extracted cell. The macro benches run the extracted core inside the
periphery, which stays schematic: leaf cells netlisted from xschem, the
levels above from hand-written SPICE, the sequencer and timing control as the
kit's standard-cell transistors. signoff labels those macro rows 'schematic'
because the periphery is not drawn.

The first table gives each row at every corner.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| checkerboard_retention, bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| first_read_after_wake (ns) | 100 max | 61.6 | 63.0 | 61.2 | 62.3 | 62.3 |
| read_access at 0 C (ns) | 5 max | 2.10 | 3.19 | 1.53 | 2.74 | 2.57 |
| read_access at 70 C (ns) | 5 max | 2.14 | 3.12 | 1.61 | 2.62 | 2.59 |
| read_qsnm at 1.62 V (mV), extracted cell | 120 min | 263.1 | 289.7 | 230.8 | 210.7 | 303.6 |
| retention_qsnm on 0.38 V (mV), extracted cell | 80 min | 146.7 | 145.6 | 133.0 | 97.8 | 98.2 |
| retention_leakage, array and both switches (nA) | 200 max | 0.060 | 0.038 | 3.04 | 0.007 | 6.53 |
| VDDH current in retention (nA) | | 0.74 | 0.16 | 9.11 | 0.23 | 3.66 |
| macro_retention_leakage, all three rails (nA) | 200 max | 0.80 | 0.20 | 12.2 | 0.23 | 10.2 |
| VVDD minus VRET before wake (mV) | 10 max | 0.028 | 0.062 | 0.002 | 0.051 | 0.003 |
| largest parked bitline (mV) | 10 max | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| charge through the retention switch at wake (fC) | 100 max | -1.6 | -1.3 | -2.0 | -1.4 | -1.3 |
| VRET charge at wake, whole macro (pC) | | 1.20 | 0.95 | 1.46 | 0.92 | 1.17 |
| core_retention_leakage, core alone (nA) | 200 max | 0.060 | 0.0011 | 3.04 | 0.012 | 6.53 |

At the cold corners the array and switches draw a few picoamperes, which is
at the resolution of a transient through the bench's supply feed (design note
8.2), so the cold leakage figures move from run to run (sf_cold read 0.051 nA
in the run before). The VRET charge at wake is the channel charge of the 512 feedback devices,
whose gates sit on VRET, and it leaves the rail again at entry (design note
2.3). The retention switch itself passes under 2 fC. The core row comes from
`signoff run signoff/ulvr_core.toml`.

The second table gives the rows that are judged at the typical corner only.

| row | limit | figure |
|---|---|---|
| function_typical, bit errors | 0 | 0 |
| read_mismatch, 30 samples, read errors | 0 | 0 in every sample |
| retention_qsnm_mismatch, 50 samples on 0.38 V, extracted cell | 40 mV min | 126.1 mV least |
| retention_qsnm_300mv (stretch), extracted cell | 40 mV min | 107.7 mV |
| least bitline split at SAE over the 30 samples (mV) | 120 min | 597 |
| active_power at 1.8 V, 50 MHz | 0.8 mW max | 0.217 mW |
| sequencer_bench_failures, Icarus | 0 | 0 of 426 checks |
| sequencer_reset_unknowns, Icarus | 0 | 0 |
| sequencer_route_violations, OpenROAD on sky130hd | 0 | 0 |
| sequencer_slack_slow, ss -40 C 1.60 V, 5% derate (ns) | 0 min | 0.639 (hold) |
| sequencer_slack_fast, ff -40 C 1.95 V, 5% derate (ns) | 0 min | 0.155 (hold) |

The project's own rows repeat both mismatch runs at the worst corners with
the same seeds.

| row | corner | limit | figure |
|---|---|---|---|
| retention_qsnm_mismatch_worst, 50 samples, extracted cell | sf_cold | 40 mV min | 57.2 mV least |
| retention_qsnm_mismatch_worst, 50 samples, extracted cell | fs_hot | 40 mV min | 80.9 mV least |
| read_mismatch_worst, 30 samples, read errors | ss_cold | 0 | 0 in every sample |
| read_mismatch_worst, 30 samples, read errors | sf_cold | 0 | 0 in every sample |
| read_split, least bitline split at SAE | ss_cold | 120 mV min | 638 mV |
| read_split, least bitline split at SAE | sf_cold | 120 mV min | 857 mV |

The Python model (`ulvr/model.py`, bench `model`) computes the retention
leakage of the array and both switches from the current balance of VVDD with
block currents of the extracted cell, the header and the retention switch at
each corner, and compares it with the drawn core simulated at the same corner.
The specification's row holds the sum of both rails to 20%, and the project's
rows hold each rail to 20% too.

| row (model against the extracted core) | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| model_leakage_agreement, sum of both rails (%) | 20 max | 0.62 | 4.6 | 0.004 | 2.1 | 0.006 |
| model_vdda_agreement (%) | 20 max | 3.5 | 0.29 | 5.4 | 0.70 | 5.0 |
| model_vret_agreement (%) | 20 max | 0.64 | 4.7 | 0.05 | 2.1 | 0.02 |
| model leakage, sum of both rails (nA) | | 0.0605 | 0.00356 | 3.04 | 0.0328 | 6.53 |
| retention QSNM from the transfer curves, model (mV) | | 146.7 | 145.5 | 133.0 | 97.8 | 98.1 |
| read QSNM from the transfer curves, model (mV) | | 262.5 | 289.1 | 230.4 | 210.2 | 303.6 |
| read access, model, at the corner's temperature (ns) | | 1.98 | 3.10 | 1.51 | 2.63 | 2.48 |

With CLK left running at 50 MHz through retention, the clock-gate cells keep
the register and control clocks still and the whole macro draws 3.87 uA at
ff_hot (`make clockrun`, extracted core, before the access devices were
lengthened). The 200 nA figures hold with CLK stopped.

## 2 Building and testing

Two commands do all the set-up and work on a machine of the project's kind
(SKY130 under `PDK_ROOT`, ngspice, xschem, Magic, Yosys, Icarus Verilog and
signoff on the path):

```
make          # netlists, synthesises and draws everything, then runs the retention bench at tt
make test     # the pytest tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `.ci/run`
installs the system packages that it needs and calls `make test`.
`make sim BENCH=qsnm_ret CORNER=fs_hot` runs one bench at one corner, and
`make pictures` redraws the layout plots in doc/. These records run outside
CI, and their last results are in the design notes:

| target | what it runs |
|---|---|
| `make nosink` | retention bench at ff_hot with a VRET source that cannot sink current |
| `make clockrun` | leakage bench at ff_hot with CLK running at 50 MHz through retention (note 5.7) |
| `make cellmode` | the cell benches on the landed cell and its feedback variants (note 1.2) |
| `make pullup` | the cell with pfet_01v8_lvt pull-ups at ff_hot and fs_hot (note 1.1) |
| `make crossings` | the short block benches at the crossings of the ranges (section 7) |
| `make wells` | the cell with its pFET wells on VDDH against the landed cell, five corners (datasheet, wells) |
| `make plots` | the datasheet plots: retention waveform at tt, butterfly curves, model leakage from 0 to 70 C and model retention QSNM from 0.25 to 0.45 V |
| `make flow` | the sequencer through the stock OpenROAD flow, as the `flow` bench runs it |

## 3 Sign-off

The project needs `signoff`, the sign-off command of this machine kind. It
judges three configurations. `signoff/ulvr16x16.toml` includes the locked
limits `signoff/ulvr16x16.limits.toml` and holds every bench and row of the
macro, with the drawn cell and core given their layouts so that they are
simulated extracted. `signoff/ulvr_cell.toml` and `signoff/ulvr_core.toml`
check the drawn cell and core alone (DRC, LVS, extraction and one short row
each). The model, the sequencer's Icarus bench and its OpenROAD flow are
command benches of `signoff/ulvr16x16.toml` (`model`, `logic`, `flow`), the
last two with no corners. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason. The last CI run ended `SIGNOFF PASS` on all
three configurations.

Four planted faults are `[[fault]]` entries, each a patch in `tests/faults/`
that signoff applies to a copy of the project. The last CI run caught every
one, as the table shows.

| patch | slip | caught by |
|---|---|---|
| `wake_detector_on_retonb.patch` | wake detector of the switch driver on RETONB | `switch_vvdd_wake`, 21.2% at ff_hot against 95% min, every corner |
| `header_regular_vt.patch` | header fingers placed as regular-threshold pFETs | `model_vdda_agreement`, 5596 to 742101% against 20% max, every corner |
| `cell_feedback_regular_vt.patch` | feedback device drawn without its lvt implant | LVS of `signoff/ulvr_cell.toml` |
| `sequencer_skips_drain.patch` | sequencer goes from ACTIVE straight to PARK | `sequencer_bench_failures`, 92 failed checks |

## 4 Open items

Two items stand in `signoff/pending`. The Schmitt-trigger mode of the cell is
out of reach with the specification's fixed feedback gate, shown by the
analysis and three recorded attempts of design note 1.2. The pull-ups are
pfet_01v8 and not the specification's pfet_01v8_lvt, for the reasons and runs
of design note 1.1, which the datasheet also records.

## 5 CPU time

The table gives the CPU time of one run of each bench in the last `.ci/run`
on eight cores, taken as the time from the first to the last file of its run
folder (one ngspice thread a run, several runs side by side). A macro run
holds about 3.1 GB and a model run about 1.5 GB, so `make signoff` runs at
most one run for every 3.6 GB of memory.

| bench | runs in a sign-off | CPU time of one run |
|---|---|---|
| retention | 5 | 9.2 min (mean), 9.6 min (longest) |
| leakage | 5 | 4.2 min (mean), 4.9 min (longest) |
| access | 10 | 3.7 min |
| active | 1 | 4.2 min |
| model | 5, and 5 more for its planted fault | 1.6 min |
| sense | 90 | 12 s |
| switch_driver | 5, and 5 more for its planted fault | 6 s |
| qsnm_ret | 156 | 0.7 s |
| qsnm_read | 5 | 0.8 s |
| logic | 1, and 1 more for its planted fault | 0.2 s |
| flow | 1 | 66 s wall, 78 s CPU |
| ulvr_cell.toml, whole | 1 | about 10 s |
| ulvr_core.toml, whole | 1 | about 3 min |

The runs of `signoff/ulvr16x16.toml` add up to about 145 CPU minutes with the
planted faults, over the 120 CPU minutes budgeted for the whole run, because
of the extracted core, the 60 sense runs of the worst-corner mismatch rows
and the model with its fault. The last CI run (`.ci/run` in a fresh clone,
eight cores) took 1642 s of wall time. The same `.ci/run` held to two cores
(`taskset -c 0,1` with `JOBS=2`, fresh clone) took 4311 s and ended with the
same verdicts.
