* retention_plot.sp   retention sequence at a fine step, for the datasheet

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/vret_feed.inc
.include benches/retention_stimulus.inc

* The sign-off bench's 4 ns step limit lets Q ring by about 0.1 V after each
* fall, so the plot is drawn from a run limited to 0.1 ns.
.option gmin=1e-15
.option bypass=1
.tran 0.02n {tstop} 0 0.1n

.control
save v(q0) v(ret) v(vret) v(xdut.xbank_vvdd) i(vret) v(clk) v(rdy)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata retention_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(ret) v(vret) v(xdut.xbank_vvdd) i(vret) v(clk) v(rdy)
.endc
.end
