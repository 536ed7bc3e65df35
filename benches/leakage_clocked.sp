* leakage_clocked.sp   retention leakage with CLK left running at 50 MHz

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/vret_feed.inc
.include benches/leakage_clocked_stimulus.inc
.include benches/leakage_readout.inc
.end
