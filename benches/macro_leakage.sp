ULVR whole macro retention leakage
* ============================================================================
* macro_leakage.sp   retention leakage of the whole drawn macro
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
* Entry into retention
* ----------------------------------------------------------------------------
* Seven clock edges at 50 MHz take the sequencer from reset through ACTIVE,
* DRAIN, PARK and SLEEP to RETAIN by 130 ns, with RET high throughout. The
* clock then stops low, as it may in retention.

vin_rstn rstn 0 pwl(0 0 5n 0 5.15n {vdd})
vin_ret  ret  0 {vdd}
vin_clk  clk  0 pwl(
+ 0 0 10n 0 10.15n {vdd} 20n {vdd} 20.15n 0 30n 0
+ 30.15n {vdd} 40n {vdd} 40.15n 0 50n 0 50.15n {vdd} 60n {vdd}
+ 60.15n 0 70n 0 70.15n {vdd} 80n {vdd} 80.15n 0 90n 0
+ 90.15n {vdd} 100n {vdd} 100.15n 0 110n 0 110.15n {vdd} 120n {vdd}
+ 120.15n 0 130n 0 130.15n {vdd} 140n {vdd} 140.15n 0)
vin_en en 0 0
vin_we we 0 0
vin_a0 a0 0 0
vin_a1 a1 0 0
vin_a2 a2 0 0
vin_a3 a3 0 0
vin_d0 d0 0 0
vin_d1 d1 0 0
vin_d2 d2 0 0
vin_d3 d3 0 0
vin_d4 d4 0 0
vin_d5 d5 0 0
vin_d6 d6 0 0
vin_d7 d7 0 0
vin_d8 d8 0 0
vin_d9 d9 0 0
vin_d10 d10 0 0
vin_d11 d11 0 0
vin_d12 d12 0 0
vin_d13 d13 0 0
vin_d14 d14 0 0
vin_d15 d15 0 0

* ----------------------------------------------------------------------------
* Macro and output loads
* ----------------------------------------------------------------------------

xdut clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ ret rstn rdy vddh vdda vret 0 ulvr16x16

xload0 q0 0 0 vload vload qload0 sky130_fd_sc_hd__inv_4
xload1 q1 0 0 vload vload qload1 sky130_fd_sc_hd__inv_4
xload2 q2 0 0 vload vload qload2 sky130_fd_sc_hd__inv_4
xload3 q3 0 0 vload vload qload3 sky130_fd_sc_hd__inv_4
xload4 q4 0 0 vload vload qload4 sky130_fd_sc_hd__inv_4
xload5 q5 0 0 vload vload qload5 sky130_fd_sc_hd__inv_4
xload6 q6 0 0 vload vload qload6 sky130_fd_sc_hd__inv_4
xload7 q7 0 0 vload vload qload7 sky130_fd_sc_hd__inv_4
xload8 q8 0 0 vload vload qload8 sky130_fd_sc_hd__inv_4
xload9 q9 0 0 vload vload qload9 sky130_fd_sc_hd__inv_4
xload10 q10 0 0 vload vload qload10 sky130_fd_sc_hd__inv_4
xload11 q11 0 0 vload vload qload11 sky130_fd_sc_hd__inv_4
xload12 q12 0 0 vload vload qload12 sky130_fd_sc_hd__inv_4
xload13 q13 0 0 vload vload qload13 sky130_fd_sc_hd__inv_4
xload14 q14 0 0 vload vload qload14 sky130_fd_sc_hd__inv_4
xload15 q15 0 0 vload vload qload15 sky130_fd_sc_hd__inv_4
xloadrdy rdy 0 0 vload vload rdyload sky130_fd_sc_hd__inv_4

* Checkerboard held at its retention levels until 150 ns, after the
* sequencer has reached RETAIN and VVDD has fallen to VRET
.include benches/macro_leakage_ic.inc

* Output latches start in one known state, as after a read of zeros.
.ic v(xdut.xbank_xcolumn0_xsa_ql)=0 v(xdut.xbank_xcolumn0_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn1_xsa_ql)=0 v(xdut.xbank_xcolumn1_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn2_xsa_ql)=0 v(xdut.xbank_xcolumn2_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn3_xsa_ql)=0 v(xdut.xbank_xcolumn3_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn4_xsa_ql)=0 v(xdut.xbank_xcolumn4_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn5_xsa_ql)=0 v(xdut.xbank_xcolumn5_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn6_xsa_ql)=0 v(xdut.xbank_xcolumn6_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn7_xsa_ql)=0 v(xdut.xbank_xcolumn7_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn8_xsa_ql)=0 v(xdut.xbank_xcolumn8_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn9_xsa_ql)=0 v(xdut.xbank_xcolumn9_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn10_xsa_ql)=0 v(xdut.xbank_xcolumn10_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn11_xsa_ql)=0 v(xdut.xbank_xcolumn11_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn12_xsa_ql)=0 v(xdut.xbank_xcolumn12_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn13_xsa_ql)=0 v(xdut.xbank_xcolumn13_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn14_xsa_ql)=0 v(xdut.xbank_xcolumn14_xsa_qlb)={vdd}
.ic v(xdut.xbank_xcolumn15_xsa_ql)=0 v(xdut.xbank_xcolumn15_xsa_qlb)={vdd}

* ----------------------------------------------------------------------------
* Run and read-out
* ----------------------------------------------------------------------------

* Leakage is read in the last of two 1 us windows. settle_pct gives their
* difference, and at the cold corners the standard cells on VDDH are still
* settling downwards, so the figure errs high.
.option klu gmin=1e-15 method=gear
.tran 0.1n 4u 0 100n

.control
set num_threads=1
save i(vvdda) i(vvret) i(vvddh) rdy v(xdut.park) v(xdut.sleep)
run
meas tran vdda_early avg i(vvdda) from=2u to=3u
meas tran vdda_late  avg i(vvdda) from=3u to=4u
meas tran vret_early avg i(vvret) from=2u to=3u
meas tran vret_late  avg i(vvret) from=3u to=4u
meas tran vddh_early avg i(vvddh) from=2u to=3u
meas tran vddh_late  avg i(vvddh) from=3u to=4u
meas tran rdy_end    find v(rdy) at=4u
meas tran park_end   find v(xdut.park) at=4u
meas tran sleep_end  find v(xdut.sleep) at=4u
let leakage_na = 1e9 * (abs(vdda_late) + abs(vret_late) + abs(vddh_late))
let early_na   = 1e9 * (abs(vdda_early) + abs(vret_early) + abs(vddh_early))
let settle_pct = 100 * abs(leakage_na - early_na) / leakage_na
let vdda_na    = 1e9 * abs(vdda_late)
let vret_na    = 1e9 * abs(vret_late)
let vddh_na    = 1e9 * abs(vddh_late)
let rdy_mv     = 1e3 * rdy_end
print leakage_na early_na settle_pct vdda_na vret_na vddh_na rdy_mv
.endc

.end
