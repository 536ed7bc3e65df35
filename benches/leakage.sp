* leakage.sp   steady-state retention leakage of the whole macro

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/vret_feed.inc
.include benches/leakage_stimulus.inc
.include benches/leakage_readout.inc
.end
