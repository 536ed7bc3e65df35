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

The tables below give the figures of the last whole sign-off run
(`make test`, which runs `signoff run -j 6 signoff/ulvr16x16.toml`). Every
figure is from the schematic: leaf cells netlisted from xschem, the levels
above from hand-written SPICE, the sequencer and timing control as the kit's
standard-cell transistors. No layout is drawn yet, so no figure is from an
extracted netlist, although several rows of the specification ask for one.

The first table gives each row at every corner.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| checkerboard_retention, bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| first_read_after_wake (ns) | 100 max | 61.5 | 62.9 | 61.1 | 62.2 | 62.2 |
| read_access at 0 C (ns) | 5 max | 2.02 | 3.05 | 1.46 | 2.67 | 2.47 |
| read_access at 70 C (ns) | 5 max | 2.05 | 3.03 | 1.54 | 2.51 | 2.54 |
| read_qsnm at 1.62 V (mV) | 120 min | 221.8 | 255.8 | 180.6 | 162.9 | 269.5 |
| retention_qsnm on 0.38 V (mV) | 80 min | 146.7 | 145.6 | 133.0 | 96.8 | 98.2 |
| retention_leakage (nA) | 200 max | 0.058 | 0.045 | 3.22 | 0.003 | 6.57 |
| VDDH current in retention, outside the row (nA) | | 37 | 0.3 | 4098 | 0.4 | 983 |
| macro_retention_leakage, all three rails (nA) | 200 max | 37 | 0.3 | 4101 | 0.4 | 989 |
| VVDD minus VRET before wake (mV) | 10 max | 0.024 | 0.059 | 0.002 | 0.049 | 0.005 |
| largest parked bitline (mV) | 10 max | 0.001 | 0.000 | 0.091 | 0.000 | 0.046 |
| VRET peak during entry (mV) | | 401.7 | 381.2 | 422.2 | 381.4 | 381.3 |
| peak current into VRET during entry (uA) | | 175 | 123 | 218 | 136 | 126 |

The second table gives the rows that are judged at the typical corner only.

| row | limit | figure |
|---|---|---|
| function_typical, bit errors | 0 | 0 |
| read_mismatch, 30 samples, read errors | 0 | 0 in every sample |
| retention_qsnm_mismatch, 50 samples on 0.38 V | 40 mV min | 128.9 mV least |
| retention_qsnm_300mv (stretch) | 40 mV min | 107.7 mV |
| active_power at 1.8 V, 50 MHz | 0.8 mW max | 0.229 mW (4.59 pJ a cycle) |
| model_leakage_agreement | 20 % max | not built |
| sequencer bench, reset, route and slack rows | | not built |

The retention leakage row covers the array and both switches. The periphery
stays on VDDH in retention in this cut, and its current (3.4 to 4.1 uA at
ff_hot, depending on the power-up state of the output latches, which the
leakage bench never reads) is far above the 200 nA that the specification sets for the whole macro. The
project's own row macro_retention_leakage holds the sum of all three rails to
that figure, and it stands in the pending list with the other open items of
section 4.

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
`make sim BENCH=qsnm_ret CORNER=fs_hot` runs one bench at one corner, and
`make nosink` runs the retention bench at ff_hot with a VRET source that
cannot sink current (outside CI, 0 bit errors in its last run).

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
flow, the planted faults, the missing hysteresis, the pull-up device, and the
periphery leakage in retention.

## 5 CPU time

Each bench was timed once on one core at the corner named, with the CPU time
of one run (ngspice and post script). A macro run holds about 3.1 GB, so
`make signoff` runs at most one macro bench for every 3.6 GB of memory.

| bench | runs in a sign-off | CPU time of one run |
|---|---|---|
| retention | 5 | 6.4 min (tt), 7.0 min (ss_cold) |
| leakage | 5 | 5.5 min (tt, sf_cold) |
| access | 10 | 2.8 min (tt) |
| active | 1 | 3.6 min (tt) |
| sense | 30 | 11 s (tt) |
| qsnm_ret | 56 | 1 s |
| qsnm_read | 5 | 1 s |

The whole sign-off run took 99 CPU minutes and 17 minutes of wall time on
eight cores. The last CI run (`.ci/run` in a fresh clone, eight cores) took
1060 s of wall time.
