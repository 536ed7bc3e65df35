* ============================================================================
* leakage_readout.inc   run and read-out of the leakage benches
* ============================================================================

* Gear integration, because trapezoidal steps of 200 ns ring on the supply
* currents and their window averages no longer cancel.
.option gmin=1e-15 method=gear
.tran 0.1n {tstop} 0 200n

.control
save i(vdda) i(vret) i(vddh) v(vret) v(xdut.vvdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
+ v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
+ v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
+ v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
run
set wr_singlescale
set wr_vecnames
wrdata leakage_i.txt i(vdda) i(vret) i(vddh) v(vret) v(xdut.vvdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
+ v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
+ v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
+ v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
.endc
