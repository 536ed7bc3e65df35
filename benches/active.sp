* active.sp   supply power over alternating writes and reads at 50 MHz

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/vret_feed.inc
.include benches/active_stimulus.inc

.tran 0.02n {tstop} 0 0.1n

.control
save i(vddh) i(vdda) i(vret) v(vret_src)
run
set wr_singlescale
set wr_vecnames
wrdata active_i.txt i(vddh) i(vdda) i(vret) v(vret_src)
.endc
.end
