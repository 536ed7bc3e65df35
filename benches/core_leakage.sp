ULVR core retention leakage
* ============================================================================
* core_leakage.sp   retention leakage of the drawn core alone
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

.include benches/core_retention.inc

* Retention state as a checkerboard, each high-side stack node at its
* retention level, so that the run starts close to steady state.
.ic v(vvdd)={vret}
.include benches/core_leakage_ic.inc

* ----------------------------------------------------------------------------
* Run and read-out
* ----------------------------------------------------------------------------

* Leakage is read in the last of two 1 us windows, which must agree within 2%.
.option gmin=1e-15 method=gear
.tran 1n 4u 0 100n

.control
set num_threads=1
save i(vvdda) i(vvret) v(vvdd)
run
meas tran vdda_early avg i(vvdda) from=2u to=3u
meas tran vdda_late  avg i(vvdda) from=3u to=4u
meas tran vret_early avg i(vvret) from=2u to=3u
meas tran vret_late  avg i(vvret) from=3u to=4u
meas tran vvdd_end   find v(vvdd) at=4u
let leakage_na = 1e9 * (abs(vdda_late) + abs(vret_late))
let early_na   = 1e9 * (abs(vdda_early) + abs(vret_early))
let settle_pct = 100 * abs(leakage_na - early_na) / leakage_na
let vdda_na    = 1e9 * abs(vdda_late)
let vret_na    = 1e9 * abs(vret_late)
let vvdd_mv    = 1e3 * vvdd_end
print leakage_na early_na settle_pct vdda_na vret_na vvdd_mv
.endc

.end
