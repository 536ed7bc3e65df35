* access.sp   clock edge to latched read data, reads of opposite words

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/vret_feed.inc
.include benches/access_stimulus.inc

* The crossings need the 0.1 ns step limit. At 0.5 ns the access at
* ss_cold, 0 C read 4.25 ns against 3.99 ns.
* Device bypass spares 10% of the run and moved the access at ss_cold by
* 12 ps.
.option bypass=1
.tran 0.02n {tstop} 0 0.1n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata access_q.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
