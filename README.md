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
into and out of retention.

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

The table below gives each row of the specification with the figure measured
so far. Every figure is from the schematic (leaf cells netlisted from xschem,
the levels above from hand-written SPICE, the sequencer and control as the
kit's standard-cell transistors). No layout is drawn yet, so no figure is from
an extracted netlist. The run that made each figure is named in the last
column.

| row | limit | tt | worst corner | run |
|---|---|---|---|---|
| function_typical, bit errors | 0 | 0 | | `signoff sim ... retention --corner tt` |
| checkerboard_retention, bit errors | 0 | 0 | 0 (ss_cold) | `signoff sim ... retention` |
| first_read_after_wake | 100 ns | 61.5 ns | 62.9 ns (ss_cold) | `signoff sim ... retention` |
| read_access | 5 ns | 2.05 ns (70 C) | | `signoff sim ... access --corner tt` |
| read_qsnm at 1.62 V | 120 mV min | 221.8 mV | 162.9 mV (sf_cold) | `signoff sim ... qsnm_read` |
| read_mismatch, 30 samples | 0 errors | 0 | | `signoff sim ... sense --corner tt` |
| retention_qsnm on 0.38 V | 80 mV min | 146.7 mV | 96.8 mV (sf_cold) | `signoff sim ... qsnm_ret` |
| retention_qsnm_mismatch, 50 samples | 40 mV min | 128.9 mV | 59.3 mV (sf_cold) | `signoff sim ... qsnm_ret` |
| retention_qsnm_300mv (stretch) | 40 mV min | 107.7 mV | | `signoff sim ... qsnm_ret` |
| retention_leakage | 200 nA | | 3.22 nA (ff_hot) | `signoff sim ... leakage` |
| active_power | 0.8 mW | 0.229 mW | | `signoff sim ... active --corner tt` |
| model_leakage_agreement | 20 % | not built | | |
| sequencer rows | | not built | | |

The periphery stays on VDDH in retention and is outside the retention leakage
row. The leakage bench prints its current beside the row (`vddh_na`, 4.1 uA at
ff_hot), which is far above the 200 nA that the specification sets for the
whole macro. Section 4 lists this with the other open items.

## 2 Building and testing

Two commands do all the set-up and work on a machine of the project's kind
(SKY130 under `PDK_ROOT`, ngspice, xschem, Yosys, Icarus Verilog and signoff on
the path):

```
make          # netlists and synthesises everything, then runs the retention bench at tt
make test     # the pytest tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `.ci/run`
installs the system packages that it needs and calls `make test`.
`make sim BENCH=qsnm_ret CORNER=fs_hot` runs one bench at one corner.

## 3 Sign-off

The project needs `signoff`, the sign-off command of this machine kind. It
judges the configuration `signoff/ulvr16x16.toml`, which includes the locked
limits `signoff/ulvr16x16.limits.toml`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason.

## 4 Open items

Every row that is not met yet, and every part not built yet, stands in
`signoff/pending` with its reason. In short: the layout of the cell and core
and their extracted rows, the leakage model, the sequencer's own bench and
flow, the planted faults, the run with a VRET source that cannot sink, and the
periphery leakage in retention.

## 5 CPU time

Each bench was timed once on one core at the corner named, with the CPU time
of one run (ngspice and post script).

| bench | runs in a sign-off | CPU time of one run |
|---|---|---|
| retention | 5 | 6.4 min (tt), 7.0 min (ss_cold) |
| leakage | 5 | 4.2 min (ff_hot) |
| access | 10 | 2.8 min (tt) |
| active | 1 | 3.6 min (tt) |
| sense | 30 | 11 s (tt) |
| qsnm_ret | 56 | 1 s |
| qsnm_read | 5 | 1 s |

Wall time of the last CI run: not recorded yet.
