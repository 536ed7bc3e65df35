ULVR bank retention leakage
* ============================================================================
* bank_leakage.sp   retention leakage of the drawn bank alone
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdda  vdda_src  0  {vdd}
rvdda  vdda_src  vdda  10
vvret  vret_src  0  {vret}
rvret  vret_src  vret  10
cvret  vret  0  1n
vvddh  vddh_src  0  {vdd}
rvddh  vddh_src  vddh  10

* next stage on its own supply, so its leakage stays out of VDDH
vload  vload  0  {vdd}

* ----------------------------------------------------------------------------
* Control in its retention state
* ----------------------------------------------------------------------------
* The sequencer holds PARK and SLEEP high, the control block holds the
* precharge off and every enable low, and the address and data registers
* are cleared. Each line comes through a kit inverter, as from a gate, on a
* supply of its own so that VDDH carries only the bank.

vctl   vctl     0  {vdd}
vhigh  high_in  0  0
vlow   low_in   0  {vdd}
xpark   high_in 0 0 vctl vctl park   sky130_fd_sc_hd__inv_2
xsleep  high_in 0 0 vctl vctl sleep  sky130_fd_sc_hd__inv_2
xpreb   high_in 0 0 vctl vctl preb   sky130_fd_sc_hd__inv_2
xwlen   low_in 0 0 vctl vctl wlen   sky130_fd_sc_hd__inv_2
xwren   low_in 0 0 vctl vctl wren   sky130_fd_sc_hd__inv_2
xsae    low_in 0 0 vctl vctl sae    sky130_fd_sc_hd__inv_2
xar0    low_in 0 0 vctl vctl ar0    sky130_fd_sc_hd__inv_1
xar1    low_in 0 0 vctl vctl ar1    sky130_fd_sc_hd__inv_1
xar2    low_in 0 0 vctl vctl ar2    sky130_fd_sc_hd__inv_1
xar3    low_in 0 0 vctl vctl ar3    sky130_fd_sc_hd__inv_1
xdr0    low_in 0 0 vctl vctl dr0    sky130_fd_sc_hd__inv_1
xdr1    low_in 0 0 vctl vctl dr1    sky130_fd_sc_hd__inv_1
xdr2    low_in 0 0 vctl vctl dr2    sky130_fd_sc_hd__inv_1
xdr3    low_in 0 0 vctl vctl dr3    sky130_fd_sc_hd__inv_1
xdr4    low_in 0 0 vctl vctl dr4    sky130_fd_sc_hd__inv_1
xdr5    low_in 0 0 vctl vctl dr5    sky130_fd_sc_hd__inv_1
xdr6    low_in 0 0 vctl vctl dr6    sky130_fd_sc_hd__inv_1
xdr7    low_in 0 0 vctl vctl dr7    sky130_fd_sc_hd__inv_1
xdr8    low_in 0 0 vctl vctl dr8    sky130_fd_sc_hd__inv_1
xdr9    low_in 0 0 vctl vctl dr9    sky130_fd_sc_hd__inv_1
xdr10   low_in 0 0 vctl vctl dr10   sky130_fd_sc_hd__inv_1
xdr11   low_in 0 0 vctl vctl dr11   sky130_fd_sc_hd__inv_1
xdr12   low_in 0 0 vctl vctl dr12   sky130_fd_sc_hd__inv_1
xdr13   low_in 0 0 vctl vctl dr13   sky130_fd_sc_hd__inv_1
xdr14   low_in 0 0 vctl vctl dr14   sky130_fd_sc_hd__inv_1
xdr15   low_in 0 0 vctl vctl dr15   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Bank and output loads
* ----------------------------------------------------------------------------

xdut ar0 ar1 ar2 ar3 wlen preb park wren sae sleep
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vddh vddp vdda vret 0 ulvr_bank

xload0  q0  0 0 vload vload qload0  sky130_fd_sc_hd__inv_4
xload1  q1  0 0 vload vload qload1  sky130_fd_sc_hd__inv_4
xload2  q2  0 0 vload vload qload2  sky130_fd_sc_hd__inv_4
xload3  q3  0 0 vload vload qload3  sky130_fd_sc_hd__inv_4
xload4  q4  0 0 vload vload qload4  sky130_fd_sc_hd__inv_4
xload5  q5  0 0 vload vload qload5  sky130_fd_sc_hd__inv_4
xload6  q6  0 0 vload vload qload6  sky130_fd_sc_hd__inv_4
xload7  q7  0 0 vload vload qload7  sky130_fd_sc_hd__inv_4
xload8  q8  0 0 vload vload qload8  sky130_fd_sc_hd__inv_4
xload9  q9  0 0 vload vload qload9  sky130_fd_sc_hd__inv_4
xload10 q10 0 0 vload vload qload10 sky130_fd_sc_hd__inv_4
xload11 q11 0 0 vload vload qload11 sky130_fd_sc_hd__inv_4
xload12 q12 0 0 vload vload qload12 sky130_fd_sc_hd__inv_4
xload13 q13 0 0 vload vload qload13 sky130_fd_sc_hd__inv_4
xload14 q14 0 0 vload vload qload14 sky130_fd_sc_hd__inv_4
xload15 q15 0 0 vload vload qload15 sky130_fd_sc_hd__inv_4

* Retention state as a checkerboard, each high-side stack node at its
* retention level, so that the run starts close to steady state.
.ic v(xdut.vvdd)={vret}
.include benches/bank_leakage_ic.inc

* Output latches start in one known state, as after a read of zeros.
.ic v(xdut.xcolumn0_xsa_ql)=0 v(xdut.xcolumn0_xsa_qlb)={vdd}
.ic v(xdut.xcolumn1_xsa_ql)=0 v(xdut.xcolumn1_xsa_qlb)={vdd}
.ic v(xdut.xcolumn2_xsa_ql)=0 v(xdut.xcolumn2_xsa_qlb)={vdd}
.ic v(xdut.xcolumn3_xsa_ql)=0 v(xdut.xcolumn3_xsa_qlb)={vdd}
.ic v(xdut.xcolumn4_xsa_ql)=0 v(xdut.xcolumn4_xsa_qlb)={vdd}
.ic v(xdut.xcolumn5_xsa_ql)=0 v(xdut.xcolumn5_xsa_qlb)={vdd}
.ic v(xdut.xcolumn6_xsa_ql)=0 v(xdut.xcolumn6_xsa_qlb)={vdd}
.ic v(xdut.xcolumn7_xsa_ql)=0 v(xdut.xcolumn7_xsa_qlb)={vdd}
.ic v(xdut.xcolumn8_xsa_ql)=0 v(xdut.xcolumn8_xsa_qlb)={vdd}
.ic v(xdut.xcolumn9_xsa_ql)=0 v(xdut.xcolumn9_xsa_qlb)={vdd}
.ic v(xdut.xcolumn10_xsa_ql)=0 v(xdut.xcolumn10_xsa_qlb)={vdd}
.ic v(xdut.xcolumn11_xsa_ql)=0 v(xdut.xcolumn11_xsa_qlb)={vdd}
.ic v(xdut.xcolumn12_xsa_ql)=0 v(xdut.xcolumn12_xsa_qlb)={vdd}
.ic v(xdut.xcolumn13_xsa_ql)=0 v(xdut.xcolumn13_xsa_qlb)={vdd}
.ic v(xdut.xcolumn14_xsa_ql)=0 v(xdut.xcolumn14_xsa_qlb)={vdd}
.ic v(xdut.xcolumn15_xsa_ql)=0 v(xdut.xcolumn15_xsa_qlb)={vdd}

* ----------------------------------------------------------------------------
* Run and read-out
* ----------------------------------------------------------------------------

* Leakage is read in the last of two 1 us windows, which must agree within 2%.
.option klu gmin=1e-15 method=gear
.tran 1n 4u 0 100n

.control
set num_threads=1
save i(vvdda) i(vvret) i(vvddh) v(xdut.vvdd)
run
meas tran vdda_early avg i(vvdda) from=2u to=3u
meas tran vdda_late  avg i(vvdda) from=3u to=4u
meas tran vret_early avg i(vvret) from=2u to=3u
meas tran vret_late  avg i(vvret) from=3u to=4u
meas tran vddh_early avg i(vvddh) from=2u to=3u
meas tran vddh_late  avg i(vvddh) from=3u to=4u
meas tran vvdd_end   find v(xdut.vvdd) at=4u
let leakage_na = 1e9 * (abs(vdda_late) + abs(vret_late) + abs(vddh_late))
let early_na   = 1e9 * (abs(vdda_early) + abs(vret_early) + abs(vddh_early))
let settle_pct = 100 * abs(leakage_na - early_na) / leakage_na
let vdda_na    = 1e9 * abs(vdda_late)
let vret_na    = 1e9 * abs(vret_late)
let vddh_na    = 1e9 * abs(vddh_late)
let vvdd_mv    = 1e3 * vvdd_end
print leakage_na early_na settle_pct vdda_na vret_na vddh_na vvdd_mv
.endc

.end
