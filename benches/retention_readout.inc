* ============================================================================
* retention_readout.inc   run and read-out of the retention benches
* ============================================================================

* The feedback current that holds the PD1-PD2 node is a few fA at 0 C, far
* below ngspice's default gmin, so gmin is cut for every retention run.
.option gmin=1e-15

* A 4 ns step limit reads every figure within 0.1% of a 1 ns limit at tt
* and spares 17% of the run, most of it in the 1 us hold.
* Device bypass spares 15% of the run. At tt and ss_cold it moved the first
* read, the VRET charge and the peaks by less than 0.3%, and VVDD less VRET
* (a few hundredths of a mV) by 0.01 mV.
.option bypass=1
.tran 0.1n {tstop} 0 4n

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(ret) v(vret) v(xdut.xbank_vvdd) i(vret) v(clk) v(rdy)
run
set wr_singlescale
set wr_vecnames
wrdata retention_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(ret) v(vret) v(xdut.xbank_vvdd) i(vret) v(clk) v(rdy)
.endc
