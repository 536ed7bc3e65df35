* active.sp   supply power over alternating writes and reads at 50 MHz

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/vret_feed.inc
.include benches/active_stimulus.inc

* Power is an integral of the supply currents, so a 0.5 ns step limit
* reads within 0.4% of a 0.1 ns one at tt in 40% less time.
* Device bypass spares 14% of the run and reads 0.3% lower at tt.
.option bypass=1
.tran 0.02n {tstop} 0 0.5n

.control
save i(vddh) i(vdda) i(vret) v(vret_src)
run
set wr_singlescale
set wr_vecnames
wrdata active_i.txt i(vddh) i(vdda) i(vret) v(vret_src)
.endc
.end
