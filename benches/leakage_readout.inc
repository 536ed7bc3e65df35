* ============================================================================
* leakage_readout.inc   run and read-out of the leakage benches
* ============================================================================

* Gear integration, because trapezoidal steps of 200 ns ring on the supply
* currents and their window averages no longer cancel.
.option gmin=1e-15 method=gear

* No device bypass here. It skips the slow creep of the PD1-PD2 nodes, and
* with it the window averages wandered at tt and sf_cold.
.tran 0.1n {tstop} 0 200n

.control
save i(vdda) i(vret) i(vddh) v(vret) v(xdut.xbank.vvdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xbank.bl0) v(xdut.xbank.bl1) v(xdut.xbank.bl2) v(xdut.xbank.bl3) v(xdut.xbank.bl4) v(xdut.xbank.bl5) v(xdut.xbank.bl6) v(xdut.xbank.bl7)
+ v(xdut.xbank.bl8) v(xdut.xbank.bl9) v(xdut.xbank.bl10) v(xdut.xbank.bl11) v(xdut.xbank.bl12) v(xdut.xbank.bl13) v(xdut.xbank.bl14) v(xdut.xbank.bl15)
+ v(xdut.xbank.blb0) v(xdut.xbank.blb1) v(xdut.xbank.blb2) v(xdut.xbank.blb3) v(xdut.xbank.blb4) v(xdut.xbank.blb5) v(xdut.xbank.blb6) v(xdut.xbank.blb7)
+ v(xdut.xbank.blb8) v(xdut.xbank.blb9) v(xdut.xbank.blb10) v(xdut.xbank.blb11) v(xdut.xbank.blb12) v(xdut.xbank.blb13) v(xdut.xbank.blb14) v(xdut.xbank.blb15)
run
set wr_singlescale
set wr_vecnames
wrdata leakage_i.txt i(vdda) i(vret) i(vddh) v(vret) v(xdut.xbank.vvdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xbank.bl0) v(xdut.xbank.bl1) v(xdut.xbank.bl2) v(xdut.xbank.bl3) v(xdut.xbank.bl4) v(xdut.xbank.bl5) v(xdut.xbank.bl6) v(xdut.xbank.bl7)
+ v(xdut.xbank.bl8) v(xdut.xbank.bl9) v(xdut.xbank.bl10) v(xdut.xbank.bl11) v(xdut.xbank.bl12) v(xdut.xbank.bl13) v(xdut.xbank.bl14) v(xdut.xbank.bl15)
+ v(xdut.xbank.blb0) v(xdut.xbank.blb1) v(xdut.xbank.blb2) v(xdut.xbank.blb3) v(xdut.xbank.blb4) v(xdut.xbank.blb5) v(xdut.xbank.blb6) v(xdut.xbank.blb7)
+ v(xdut.xbank.blb8) v(xdut.xbank.blb9) v(xdut.xbank.blb10) v(xdut.xbank.blb11) v(xdut.xbank.blb12) v(xdut.xbank.blb13) v(xdut.xbank.blb14) v(xdut.xbank.blb15)
.endc
