* ============================================================================
* macro_harness.inc   supplies, pins and loads around ulvr16x16
* ============================================================================

* The sparse solver spends most of a macro run factoring, so KLU is used.
.option klu

* supplies
vddh vddh 0 {vdd}
vdda vdda 0 {vdd}

* The next stage has a supply of its own, so its leakage stays out of VDDH.
vload vload 0 {vdd}

* The retention rail feed is in vret_feed.inc, or in the deck where it differs.

xdut clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ ret rstn rdy vddh vdda vret 0 ulvr16x16

* next stage on every output
xload0  q0  0 0 vload vload qload0  sky130_fd_sc_hd__inv_4
xload1  q1  0 0 vload vload qload1  sky130_fd_sc_hd__inv_4
xload2  q2  0 0 vload vload qload2  sky130_fd_sc_hd__inv_4
xload3  q3  0 0 vload vload qload3  sky130_fd_sc_hd__inv_4
xload4  q4  0 0 vload vload qload4  sky130_fd_sc_hd__inv_4
xload5  q5  0 0 vload vload qload5  sky130_fd_sc_hd__inv_4
xload6  q6  0 0 vload vload qload6  sky130_fd_sc_hd__inv_4
xload7  q7  0 0 vload vload qload7  sky130_fd_sc_hd__inv_4
xload8  q8  0 0 vload vload qload8  sky130_fd_sc_hd__inv_4
xload9  q9  0 0 vload vload qload9  sky130_fd_sc_hd__inv_4
xload10 q10 0 0 vload vload qload10 sky130_fd_sc_hd__inv_4
xload11 q11 0 0 vload vload qload11 sky130_fd_sc_hd__inv_4
xload12 q12 0 0 vload vload qload12 sky130_fd_sc_hd__inv_4
xload13 q13 0 0 vload vload qload13 sky130_fd_sc_hd__inv_4
xload14 q14 0 0 vload vload qload14 sky130_fd_sc_hd__inv_4
xload15 q15 0 0 vload vload qload15 sky130_fd_sc_hd__inv_4
xloadrdy rdy 0 0 vload vload rdyload sky130_fd_sc_hd__inv_4
