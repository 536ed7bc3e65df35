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
save i(vdda) i(vret) i(vddh) v(vret) v(xdut.xbank_vvdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xbank_bl0) v(xdut.xbank_bl1) v(xdut.xbank_bl2) v(xdut.xbank_bl3) v(xdut.xbank_bl4) v(xdut.xbank_bl5) v(xdut.xbank_bl6) v(xdut.xbank_bl7)
+ v(xdut.xbank_bl8) v(xdut.xbank_bl9) v(xdut.xbank_bl10) v(xdut.xbank_bl11) v(xdut.xbank_bl12) v(xdut.xbank_bl13) v(xdut.xbank_bl14) v(xdut.xbank_bl15)
+ v(xdut.xbank_blb0) v(xdut.xbank_blb1) v(xdut.xbank_blb2) v(xdut.xbank_blb3) v(xdut.xbank_blb4) v(xdut.xbank_blb5) v(xdut.xbank_blb6) v(xdut.xbank_blb7)
+ v(xdut.xbank_blb8) v(xdut.xbank_blb9) v(xdut.xbank_blb10) v(xdut.xbank_blb11) v(xdut.xbank_blb12) v(xdut.xbank_blb13) v(xdut.xbank_blb14) v(xdut.xbank_blb15)
run
set wr_singlescale
set wr_vecnames
wrdata leakage_i.txt i(vdda) i(vret) i(vddh) v(vret) v(xdut.xbank_vvdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xbank_bl0) v(xdut.xbank_bl1) v(xdut.xbank_bl2) v(xdut.xbank_bl3) v(xdut.xbank_bl4) v(xdut.xbank_bl5) v(xdut.xbank_bl6) v(xdut.xbank_bl7)
+ v(xdut.xbank_bl8) v(xdut.xbank_bl9) v(xdut.xbank_bl10) v(xdut.xbank_bl11) v(xdut.xbank_bl12) v(xdut.xbank_bl13) v(xdut.xbank_bl14) v(xdut.xbank_bl15)
+ v(xdut.xbank_blb0) v(xdut.xbank_blb1) v(xdut.xbank_blb2) v(xdut.xbank_blb3) v(xdut.xbank_blb4) v(xdut.xbank_blb5) v(xdut.xbank_blb6) v(xdut.xbank_blb7)
+ v(xdut.xbank_blb8) v(xdut.xbank_blb9) v(xdut.xbank_blb10) v(xdut.xbank_blb11) v(xdut.xbank_blb12) v(xdut.xbank_blb13) v(xdut.xbank_blb14) v(xdut.xbank_blb15)
.endc
