* retention.sp   checkerboard held 1 us in retention, woken and read

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/vret_feed.inc
.include benches/retention_stimulus.inc
.include benches/retention_readout.inc
.end
