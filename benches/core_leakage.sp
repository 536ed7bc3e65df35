ULVR core retention leakage
* ============================================================================
* core_leakage.sp   retention leakage of the drawn core alone
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and drivers
* ----------------------------------------------------------------------------

vvdda  vdda_src  0  {vdd}
rvdda  vdda_src  vdda  10
vvret  vret_src  0  {vret}
rvret  vret_src  vret  10
cvret  vret  0  1n
vvddh  vddh_src  0  {vdd}

* header gate held at VDDA, retention switch gate at VDDH, by their drivers
rhdrg   vdda      hdrg   1k
rreton  vddh_src  reton  1k

* wordlines held low and bitlines parked low
rwl0   wl0   0  1k
rwl1   wl1   0  1k
rwl2   wl2   0  1k
rwl3   wl3   0  1k
rwl4   wl4   0  1k
rwl5   wl5   0  1k
rwl6   wl6   0  1k
rwl7   wl7   0  1k
rwl8   wl8   0  1k
rwl9   wl9   0  1k
rwl10  wl10  0  1k
rwl11  wl11  0  1k
rwl12  wl12  0  1k
rwl13  wl13  0  1k
rwl14  wl14  0  1k
rwl15  wl15  0  1k
rbl0   bl0   0  1k
rblb0  blb0  0  1k
rbl1   bl1   0  1k
rblb1  blb1  0  1k
rbl2   bl2   0  1k
rblb2  blb2  0  1k
rbl3   bl3   0  1k
rblb3  blb3  0  1k
rbl4   bl4   0  1k
rblb4  blb4  0  1k
rbl5   bl5   0  1k
rblb5  blb5  0  1k
rbl6   bl6   0  1k
rblb6  blb6  0  1k
rbl7   bl7   0  1k
rblb7  blb7  0  1k
rbl8   bl8   0  1k
rblb8  blb8  0  1k
rbl9   bl9   0  1k
rblb9  blb9  0  1k
rbl10  bl10  0  1k
rblb10 blb10 0  1k
rbl11  bl11  0  1k
rblb11 blb11 0  1k
rbl12  bl12  0  1k
rblb12 blb12 0  1k
rbl13  bl13  0  1k
rblb13 blb13 0  1k
rbl14  bl14  0  1k
rblb14 blb14 0  1k
rbl15  bl15  0  1k
rblb15 blb15 0  1k

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ hdrg reton vdda vret vvdd 0 ulvr_core

* Retention state as a checkerboard, each high-side stack node at its
* retention level, so that the run starts close to steady state.
.ic v(vvdd)={vret}
.ic v(xdut.xarray_xr0c0_q)={vret} v(xdut.xarray_xr0c0_qb)=0 v(xdut.xarray_xr0c0_nl)={vret} v(xdut.xarray_xr0c0_nr)=0
.ic v(xdut.xarray_xr0c1_qb)={vret} v(xdut.xarray_xr0c1_q)=0 v(xdut.xarray_xr0c1_nr)={vret} v(xdut.xarray_xr0c1_nl)=0
.ic v(xdut.xarray_xr0c2_q)={vret} v(xdut.xarray_xr0c2_qb)=0 v(xdut.xarray_xr0c2_nl)={vret} v(xdut.xarray_xr0c2_nr)=0
.ic v(xdut.xarray_xr0c3_qb)={vret} v(xdut.xarray_xr0c3_q)=0 v(xdut.xarray_xr0c3_nr)={vret} v(xdut.xarray_xr0c3_nl)=0
.ic v(xdut.xarray_xr0c4_q)={vret} v(xdut.xarray_xr0c4_qb)=0 v(xdut.xarray_xr0c4_nl)={vret} v(xdut.xarray_xr0c4_nr)=0
.ic v(xdut.xarray_xr0c5_qb)={vret} v(xdut.xarray_xr0c5_q)=0 v(xdut.xarray_xr0c5_nr)={vret} v(xdut.xarray_xr0c5_nl)=0
.ic v(xdut.xarray_xr0c6_q)={vret} v(xdut.xarray_xr0c6_qb)=0 v(xdut.xarray_xr0c6_nl)={vret} v(xdut.xarray_xr0c6_nr)=0
.ic v(xdut.xarray_xr0c7_qb)={vret} v(xdut.xarray_xr0c7_q)=0 v(xdut.xarray_xr0c7_nr)={vret} v(xdut.xarray_xr0c7_nl)=0
.ic v(xdut.xarray_xr0c8_q)={vret} v(xdut.xarray_xr0c8_qb)=0 v(xdut.xarray_xr0c8_nl)={vret} v(xdut.xarray_xr0c8_nr)=0
.ic v(xdut.xarray_xr0c9_qb)={vret} v(xdut.xarray_xr0c9_q)=0 v(xdut.xarray_xr0c9_nr)={vret} v(xdut.xarray_xr0c9_nl)=0
.ic v(xdut.xarray_xr0c10_q)={vret} v(xdut.xarray_xr0c10_qb)=0 v(xdut.xarray_xr0c10_nl)={vret} v(xdut.xarray_xr0c10_nr)=0
.ic v(xdut.xarray_xr0c11_qb)={vret} v(xdut.xarray_xr0c11_q)=0 v(xdut.xarray_xr0c11_nr)={vret} v(xdut.xarray_xr0c11_nl)=0
.ic v(xdut.xarray_xr0c12_q)={vret} v(xdut.xarray_xr0c12_qb)=0 v(xdut.xarray_xr0c12_nl)={vret} v(xdut.xarray_xr0c12_nr)=0
.ic v(xdut.xarray_xr0c13_qb)={vret} v(xdut.xarray_xr0c13_q)=0 v(xdut.xarray_xr0c13_nr)={vret} v(xdut.xarray_xr0c13_nl)=0
.ic v(xdut.xarray_xr0c14_q)={vret} v(xdut.xarray_xr0c14_qb)=0 v(xdut.xarray_xr0c14_nl)={vret} v(xdut.xarray_xr0c14_nr)=0
.ic v(xdut.xarray_xr0c15_qb)={vret} v(xdut.xarray_xr0c15_q)=0 v(xdut.xarray_xr0c15_nr)={vret} v(xdut.xarray_xr0c15_nl)=0
.ic v(xdut.xarray_xr1c0_qb)={vret} v(xdut.xarray_xr1c0_q)=0 v(xdut.xarray_xr1c0_nr)={vret} v(xdut.xarray_xr1c0_nl)=0
.ic v(xdut.xarray_xr1c1_q)={vret} v(xdut.xarray_xr1c1_qb)=0 v(xdut.xarray_xr1c1_nl)={vret} v(xdut.xarray_xr1c1_nr)=0
.ic v(xdut.xarray_xr1c2_qb)={vret} v(xdut.xarray_xr1c2_q)=0 v(xdut.xarray_xr1c2_nr)={vret} v(xdut.xarray_xr1c2_nl)=0
.ic v(xdut.xarray_xr1c3_q)={vret} v(xdut.xarray_xr1c3_qb)=0 v(xdut.xarray_xr1c3_nl)={vret} v(xdut.xarray_xr1c3_nr)=0
.ic v(xdut.xarray_xr1c4_qb)={vret} v(xdut.xarray_xr1c4_q)=0 v(xdut.xarray_xr1c4_nr)={vret} v(xdut.xarray_xr1c4_nl)=0
.ic v(xdut.xarray_xr1c5_q)={vret} v(xdut.xarray_xr1c5_qb)=0 v(xdut.xarray_xr1c5_nl)={vret} v(xdut.xarray_xr1c5_nr)=0
.ic v(xdut.xarray_xr1c6_qb)={vret} v(xdut.xarray_xr1c6_q)=0 v(xdut.xarray_xr1c6_nr)={vret} v(xdut.xarray_xr1c6_nl)=0
.ic v(xdut.xarray_xr1c7_q)={vret} v(xdut.xarray_xr1c7_qb)=0 v(xdut.xarray_xr1c7_nl)={vret} v(xdut.xarray_xr1c7_nr)=0
.ic v(xdut.xarray_xr1c8_qb)={vret} v(xdut.xarray_xr1c8_q)=0 v(xdut.xarray_xr1c8_nr)={vret} v(xdut.xarray_xr1c8_nl)=0
.ic v(xdut.xarray_xr1c9_q)={vret} v(xdut.xarray_xr1c9_qb)=0 v(xdut.xarray_xr1c9_nl)={vret} v(xdut.xarray_xr1c9_nr)=0
.ic v(xdut.xarray_xr1c10_qb)={vret} v(xdut.xarray_xr1c10_q)=0 v(xdut.xarray_xr1c10_nr)={vret} v(xdut.xarray_xr1c10_nl)=0
.ic v(xdut.xarray_xr1c11_q)={vret} v(xdut.xarray_xr1c11_qb)=0 v(xdut.xarray_xr1c11_nl)={vret} v(xdut.xarray_xr1c11_nr)=0
.ic v(xdut.xarray_xr1c12_qb)={vret} v(xdut.xarray_xr1c12_q)=0 v(xdut.xarray_xr1c12_nr)={vret} v(xdut.xarray_xr1c12_nl)=0
.ic v(xdut.xarray_xr1c13_q)={vret} v(xdut.xarray_xr1c13_qb)=0 v(xdut.xarray_xr1c13_nl)={vret} v(xdut.xarray_xr1c13_nr)=0
.ic v(xdut.xarray_xr1c14_qb)={vret} v(xdut.xarray_xr1c14_q)=0 v(xdut.xarray_xr1c14_nr)={vret} v(xdut.xarray_xr1c14_nl)=0
.ic v(xdut.xarray_xr1c15_q)={vret} v(xdut.xarray_xr1c15_qb)=0 v(xdut.xarray_xr1c15_nl)={vret} v(xdut.xarray_xr1c15_nr)=0
.ic v(xdut.xarray_xr2c0_q)={vret} v(xdut.xarray_xr2c0_qb)=0 v(xdut.xarray_xr2c0_nl)={vret} v(xdut.xarray_xr2c0_nr)=0
.ic v(xdut.xarray_xr2c1_qb)={vret} v(xdut.xarray_xr2c1_q)=0 v(xdut.xarray_xr2c1_nr)={vret} v(xdut.xarray_xr2c1_nl)=0
.ic v(xdut.xarray_xr2c2_q)={vret} v(xdut.xarray_xr2c2_qb)=0 v(xdut.xarray_xr2c2_nl)={vret} v(xdut.xarray_xr2c2_nr)=0
.ic v(xdut.xarray_xr2c3_qb)={vret} v(xdut.xarray_xr2c3_q)=0 v(xdut.xarray_xr2c3_nr)={vret} v(xdut.xarray_xr2c3_nl)=0
.ic v(xdut.xarray_xr2c4_q)={vret} v(xdut.xarray_xr2c4_qb)=0 v(xdut.xarray_xr2c4_nl)={vret} v(xdut.xarray_xr2c4_nr)=0
.ic v(xdut.xarray_xr2c5_qb)={vret} v(xdut.xarray_xr2c5_q)=0 v(xdut.xarray_xr2c5_nr)={vret} v(xdut.xarray_xr2c5_nl)=0
.ic v(xdut.xarray_xr2c6_q)={vret} v(xdut.xarray_xr2c6_qb)=0 v(xdut.xarray_xr2c6_nl)={vret} v(xdut.xarray_xr2c6_nr)=0
.ic v(xdut.xarray_xr2c7_qb)={vret} v(xdut.xarray_xr2c7_q)=0 v(xdut.xarray_xr2c7_nr)={vret} v(xdut.xarray_xr2c7_nl)=0
.ic v(xdut.xarray_xr2c8_q)={vret} v(xdut.xarray_xr2c8_qb)=0 v(xdut.xarray_xr2c8_nl)={vret} v(xdut.xarray_xr2c8_nr)=0
.ic v(xdut.xarray_xr2c9_qb)={vret} v(xdut.xarray_xr2c9_q)=0 v(xdut.xarray_xr2c9_nr)={vret} v(xdut.xarray_xr2c9_nl)=0
.ic v(xdut.xarray_xr2c10_q)={vret} v(xdut.xarray_xr2c10_qb)=0 v(xdut.xarray_xr2c10_nl)={vret} v(xdut.xarray_xr2c10_nr)=0
.ic v(xdut.xarray_xr2c11_qb)={vret} v(xdut.xarray_xr2c11_q)=0 v(xdut.xarray_xr2c11_nr)={vret} v(xdut.xarray_xr2c11_nl)=0
.ic v(xdut.xarray_xr2c12_q)={vret} v(xdut.xarray_xr2c12_qb)=0 v(xdut.xarray_xr2c12_nl)={vret} v(xdut.xarray_xr2c12_nr)=0
.ic v(xdut.xarray_xr2c13_qb)={vret} v(xdut.xarray_xr2c13_q)=0 v(xdut.xarray_xr2c13_nr)={vret} v(xdut.xarray_xr2c13_nl)=0
.ic v(xdut.xarray_xr2c14_q)={vret} v(xdut.xarray_xr2c14_qb)=0 v(xdut.xarray_xr2c14_nl)={vret} v(xdut.xarray_xr2c14_nr)=0
.ic v(xdut.xarray_xr2c15_qb)={vret} v(xdut.xarray_xr2c15_q)=0 v(xdut.xarray_xr2c15_nr)={vret} v(xdut.xarray_xr2c15_nl)=0
.ic v(xdut.xarray_xr3c0_qb)={vret} v(xdut.xarray_xr3c0_q)=0 v(xdut.xarray_xr3c0_nr)={vret} v(xdut.xarray_xr3c0_nl)=0
.ic v(xdut.xarray_xr3c1_q)={vret} v(xdut.xarray_xr3c1_qb)=0 v(xdut.xarray_xr3c1_nl)={vret} v(xdut.xarray_xr3c1_nr)=0
.ic v(xdut.xarray_xr3c2_qb)={vret} v(xdut.xarray_xr3c2_q)=0 v(xdut.xarray_xr3c2_nr)={vret} v(xdut.xarray_xr3c2_nl)=0
.ic v(xdut.xarray_xr3c3_q)={vret} v(xdut.xarray_xr3c3_qb)=0 v(xdut.xarray_xr3c3_nl)={vret} v(xdut.xarray_xr3c3_nr)=0
.ic v(xdut.xarray_xr3c4_qb)={vret} v(xdut.xarray_xr3c4_q)=0 v(xdut.xarray_xr3c4_nr)={vret} v(xdut.xarray_xr3c4_nl)=0
.ic v(xdut.xarray_xr3c5_q)={vret} v(xdut.xarray_xr3c5_qb)=0 v(xdut.xarray_xr3c5_nl)={vret} v(xdut.xarray_xr3c5_nr)=0
.ic v(xdut.xarray_xr3c6_qb)={vret} v(xdut.xarray_xr3c6_q)=0 v(xdut.xarray_xr3c6_nr)={vret} v(xdut.xarray_xr3c6_nl)=0
.ic v(xdut.xarray_xr3c7_q)={vret} v(xdut.xarray_xr3c7_qb)=0 v(xdut.xarray_xr3c7_nl)={vret} v(xdut.xarray_xr3c7_nr)=0
.ic v(xdut.xarray_xr3c8_qb)={vret} v(xdut.xarray_xr3c8_q)=0 v(xdut.xarray_xr3c8_nr)={vret} v(xdut.xarray_xr3c8_nl)=0
.ic v(xdut.xarray_xr3c9_q)={vret} v(xdut.xarray_xr3c9_qb)=0 v(xdut.xarray_xr3c9_nl)={vret} v(xdut.xarray_xr3c9_nr)=0
.ic v(xdut.xarray_xr3c10_qb)={vret} v(xdut.xarray_xr3c10_q)=0 v(xdut.xarray_xr3c10_nr)={vret} v(xdut.xarray_xr3c10_nl)=0
.ic v(xdut.xarray_xr3c11_q)={vret} v(xdut.xarray_xr3c11_qb)=0 v(xdut.xarray_xr3c11_nl)={vret} v(xdut.xarray_xr3c11_nr)=0
.ic v(xdut.xarray_xr3c12_qb)={vret} v(xdut.xarray_xr3c12_q)=0 v(xdut.xarray_xr3c12_nr)={vret} v(xdut.xarray_xr3c12_nl)=0
.ic v(xdut.xarray_xr3c13_q)={vret} v(xdut.xarray_xr3c13_qb)=0 v(xdut.xarray_xr3c13_nl)={vret} v(xdut.xarray_xr3c13_nr)=0
.ic v(xdut.xarray_xr3c14_qb)={vret} v(xdut.xarray_xr3c14_q)=0 v(xdut.xarray_xr3c14_nr)={vret} v(xdut.xarray_xr3c14_nl)=0
.ic v(xdut.xarray_xr3c15_q)={vret} v(xdut.xarray_xr3c15_qb)=0 v(xdut.xarray_xr3c15_nl)={vret} v(xdut.xarray_xr3c15_nr)=0
.ic v(xdut.xarray_xr4c0_q)={vret} v(xdut.xarray_xr4c0_qb)=0 v(xdut.xarray_xr4c0_nl)={vret} v(xdut.xarray_xr4c0_nr)=0
.ic v(xdut.xarray_xr4c1_qb)={vret} v(xdut.xarray_xr4c1_q)=0 v(xdut.xarray_xr4c1_nr)={vret} v(xdut.xarray_xr4c1_nl)=0
.ic v(xdut.xarray_xr4c2_q)={vret} v(xdut.xarray_xr4c2_qb)=0 v(xdut.xarray_xr4c2_nl)={vret} v(xdut.xarray_xr4c2_nr)=0
.ic v(xdut.xarray_xr4c3_qb)={vret} v(xdut.xarray_xr4c3_q)=0 v(xdut.xarray_xr4c3_nr)={vret} v(xdut.xarray_xr4c3_nl)=0
.ic v(xdut.xarray_xr4c4_q)={vret} v(xdut.xarray_xr4c4_qb)=0 v(xdut.xarray_xr4c4_nl)={vret} v(xdut.xarray_xr4c4_nr)=0
.ic v(xdut.xarray_xr4c5_qb)={vret} v(xdut.xarray_xr4c5_q)=0 v(xdut.xarray_xr4c5_nr)={vret} v(xdut.xarray_xr4c5_nl)=0
.ic v(xdut.xarray_xr4c6_q)={vret} v(xdut.xarray_xr4c6_qb)=0 v(xdut.xarray_xr4c6_nl)={vret} v(xdut.xarray_xr4c6_nr)=0
.ic v(xdut.xarray_xr4c7_qb)={vret} v(xdut.xarray_xr4c7_q)=0 v(xdut.xarray_xr4c7_nr)={vret} v(xdut.xarray_xr4c7_nl)=0
.ic v(xdut.xarray_xr4c8_q)={vret} v(xdut.xarray_xr4c8_qb)=0 v(xdut.xarray_xr4c8_nl)={vret} v(xdut.xarray_xr4c8_nr)=0
.ic v(xdut.xarray_xr4c9_qb)={vret} v(xdut.xarray_xr4c9_q)=0 v(xdut.xarray_xr4c9_nr)={vret} v(xdut.xarray_xr4c9_nl)=0
.ic v(xdut.xarray_xr4c10_q)={vret} v(xdut.xarray_xr4c10_qb)=0 v(xdut.xarray_xr4c10_nl)={vret} v(xdut.xarray_xr4c10_nr)=0
.ic v(xdut.xarray_xr4c11_qb)={vret} v(xdut.xarray_xr4c11_q)=0 v(xdut.xarray_xr4c11_nr)={vret} v(xdut.xarray_xr4c11_nl)=0
.ic v(xdut.xarray_xr4c12_q)={vret} v(xdut.xarray_xr4c12_qb)=0 v(xdut.xarray_xr4c12_nl)={vret} v(xdut.xarray_xr4c12_nr)=0
.ic v(xdut.xarray_xr4c13_qb)={vret} v(xdut.xarray_xr4c13_q)=0 v(xdut.xarray_xr4c13_nr)={vret} v(xdut.xarray_xr4c13_nl)=0
.ic v(xdut.xarray_xr4c14_q)={vret} v(xdut.xarray_xr4c14_qb)=0 v(xdut.xarray_xr4c14_nl)={vret} v(xdut.xarray_xr4c14_nr)=0
.ic v(xdut.xarray_xr4c15_qb)={vret} v(xdut.xarray_xr4c15_q)=0 v(xdut.xarray_xr4c15_nr)={vret} v(xdut.xarray_xr4c15_nl)=0
.ic v(xdut.xarray_xr5c0_qb)={vret} v(xdut.xarray_xr5c0_q)=0 v(xdut.xarray_xr5c0_nr)={vret} v(xdut.xarray_xr5c0_nl)=0
.ic v(xdut.xarray_xr5c1_q)={vret} v(xdut.xarray_xr5c1_qb)=0 v(xdut.xarray_xr5c1_nl)={vret} v(xdut.xarray_xr5c1_nr)=0
.ic v(xdut.xarray_xr5c2_qb)={vret} v(xdut.xarray_xr5c2_q)=0 v(xdut.xarray_xr5c2_nr)={vret} v(xdut.xarray_xr5c2_nl)=0
.ic v(xdut.xarray_xr5c3_q)={vret} v(xdut.xarray_xr5c3_qb)=0 v(xdut.xarray_xr5c3_nl)={vret} v(xdut.xarray_xr5c3_nr)=0
.ic v(xdut.xarray_xr5c4_qb)={vret} v(xdut.xarray_xr5c4_q)=0 v(xdut.xarray_xr5c4_nr)={vret} v(xdut.xarray_xr5c4_nl)=0
.ic v(xdut.xarray_xr5c5_q)={vret} v(xdut.xarray_xr5c5_qb)=0 v(xdut.xarray_xr5c5_nl)={vret} v(xdut.xarray_xr5c5_nr)=0
.ic v(xdut.xarray_xr5c6_qb)={vret} v(xdut.xarray_xr5c6_q)=0 v(xdut.xarray_xr5c6_nr)={vret} v(xdut.xarray_xr5c6_nl)=0
.ic v(xdut.xarray_xr5c7_q)={vret} v(xdut.xarray_xr5c7_qb)=0 v(xdut.xarray_xr5c7_nl)={vret} v(xdut.xarray_xr5c7_nr)=0
.ic v(xdut.xarray_xr5c8_qb)={vret} v(xdut.xarray_xr5c8_q)=0 v(xdut.xarray_xr5c8_nr)={vret} v(xdut.xarray_xr5c8_nl)=0
.ic v(xdut.xarray_xr5c9_q)={vret} v(xdut.xarray_xr5c9_qb)=0 v(xdut.xarray_xr5c9_nl)={vret} v(xdut.xarray_xr5c9_nr)=0
.ic v(xdut.xarray_xr5c10_qb)={vret} v(xdut.xarray_xr5c10_q)=0 v(xdut.xarray_xr5c10_nr)={vret} v(xdut.xarray_xr5c10_nl)=0
.ic v(xdut.xarray_xr5c11_q)={vret} v(xdut.xarray_xr5c11_qb)=0 v(xdut.xarray_xr5c11_nl)={vret} v(xdut.xarray_xr5c11_nr)=0
.ic v(xdut.xarray_xr5c12_qb)={vret} v(xdut.xarray_xr5c12_q)=0 v(xdut.xarray_xr5c12_nr)={vret} v(xdut.xarray_xr5c12_nl)=0
.ic v(xdut.xarray_xr5c13_q)={vret} v(xdut.xarray_xr5c13_qb)=0 v(xdut.xarray_xr5c13_nl)={vret} v(xdut.xarray_xr5c13_nr)=0
.ic v(xdut.xarray_xr5c14_qb)={vret} v(xdut.xarray_xr5c14_q)=0 v(xdut.xarray_xr5c14_nr)={vret} v(xdut.xarray_xr5c14_nl)=0
.ic v(xdut.xarray_xr5c15_q)={vret} v(xdut.xarray_xr5c15_qb)=0 v(xdut.xarray_xr5c15_nl)={vret} v(xdut.xarray_xr5c15_nr)=0
.ic v(xdut.xarray_xr6c0_q)={vret} v(xdut.xarray_xr6c0_qb)=0 v(xdut.xarray_xr6c0_nl)={vret} v(xdut.xarray_xr6c0_nr)=0
.ic v(xdut.xarray_xr6c1_qb)={vret} v(xdut.xarray_xr6c1_q)=0 v(xdut.xarray_xr6c1_nr)={vret} v(xdut.xarray_xr6c1_nl)=0
.ic v(xdut.xarray_xr6c2_q)={vret} v(xdut.xarray_xr6c2_qb)=0 v(xdut.xarray_xr6c2_nl)={vret} v(xdut.xarray_xr6c2_nr)=0
.ic v(xdut.xarray_xr6c3_qb)={vret} v(xdut.xarray_xr6c3_q)=0 v(xdut.xarray_xr6c3_nr)={vret} v(xdut.xarray_xr6c3_nl)=0
.ic v(xdut.xarray_xr6c4_q)={vret} v(xdut.xarray_xr6c4_qb)=0 v(xdut.xarray_xr6c4_nl)={vret} v(xdut.xarray_xr6c4_nr)=0
.ic v(xdut.xarray_xr6c5_qb)={vret} v(xdut.xarray_xr6c5_q)=0 v(xdut.xarray_xr6c5_nr)={vret} v(xdut.xarray_xr6c5_nl)=0
.ic v(xdut.xarray_xr6c6_q)={vret} v(xdut.xarray_xr6c6_qb)=0 v(xdut.xarray_xr6c6_nl)={vret} v(xdut.xarray_xr6c6_nr)=0
.ic v(xdut.xarray_xr6c7_qb)={vret} v(xdut.xarray_xr6c7_q)=0 v(xdut.xarray_xr6c7_nr)={vret} v(xdut.xarray_xr6c7_nl)=0
.ic v(xdut.xarray_xr6c8_q)={vret} v(xdut.xarray_xr6c8_qb)=0 v(xdut.xarray_xr6c8_nl)={vret} v(xdut.xarray_xr6c8_nr)=0
.ic v(xdut.xarray_xr6c9_qb)={vret} v(xdut.xarray_xr6c9_q)=0 v(xdut.xarray_xr6c9_nr)={vret} v(xdut.xarray_xr6c9_nl)=0
.ic v(xdut.xarray_xr6c10_q)={vret} v(xdut.xarray_xr6c10_qb)=0 v(xdut.xarray_xr6c10_nl)={vret} v(xdut.xarray_xr6c10_nr)=0
.ic v(xdut.xarray_xr6c11_qb)={vret} v(xdut.xarray_xr6c11_q)=0 v(xdut.xarray_xr6c11_nr)={vret} v(xdut.xarray_xr6c11_nl)=0
.ic v(xdut.xarray_xr6c12_q)={vret} v(xdut.xarray_xr6c12_qb)=0 v(xdut.xarray_xr6c12_nl)={vret} v(xdut.xarray_xr6c12_nr)=0
.ic v(xdut.xarray_xr6c13_qb)={vret} v(xdut.xarray_xr6c13_q)=0 v(xdut.xarray_xr6c13_nr)={vret} v(xdut.xarray_xr6c13_nl)=0
.ic v(xdut.xarray_xr6c14_q)={vret} v(xdut.xarray_xr6c14_qb)=0 v(xdut.xarray_xr6c14_nl)={vret} v(xdut.xarray_xr6c14_nr)=0
.ic v(xdut.xarray_xr6c15_qb)={vret} v(xdut.xarray_xr6c15_q)=0 v(xdut.xarray_xr6c15_nr)={vret} v(xdut.xarray_xr6c15_nl)=0
.ic v(xdut.xarray_xr7c0_qb)={vret} v(xdut.xarray_xr7c0_q)=0 v(xdut.xarray_xr7c0_nr)={vret} v(xdut.xarray_xr7c0_nl)=0
.ic v(xdut.xarray_xr7c1_q)={vret} v(xdut.xarray_xr7c1_qb)=0 v(xdut.xarray_xr7c1_nl)={vret} v(xdut.xarray_xr7c1_nr)=0
.ic v(xdut.xarray_xr7c2_qb)={vret} v(xdut.xarray_xr7c2_q)=0 v(xdut.xarray_xr7c2_nr)={vret} v(xdut.xarray_xr7c2_nl)=0
.ic v(xdut.xarray_xr7c3_q)={vret} v(xdut.xarray_xr7c3_qb)=0 v(xdut.xarray_xr7c3_nl)={vret} v(xdut.xarray_xr7c3_nr)=0
.ic v(xdut.xarray_xr7c4_qb)={vret} v(xdut.xarray_xr7c4_q)=0 v(xdut.xarray_xr7c4_nr)={vret} v(xdut.xarray_xr7c4_nl)=0
.ic v(xdut.xarray_xr7c5_q)={vret} v(xdut.xarray_xr7c5_qb)=0 v(xdut.xarray_xr7c5_nl)={vret} v(xdut.xarray_xr7c5_nr)=0
.ic v(xdut.xarray_xr7c6_qb)={vret} v(xdut.xarray_xr7c6_q)=0 v(xdut.xarray_xr7c6_nr)={vret} v(xdut.xarray_xr7c6_nl)=0
.ic v(xdut.xarray_xr7c7_q)={vret} v(xdut.xarray_xr7c7_qb)=0 v(xdut.xarray_xr7c7_nl)={vret} v(xdut.xarray_xr7c7_nr)=0
.ic v(xdut.xarray_xr7c8_qb)={vret} v(xdut.xarray_xr7c8_q)=0 v(xdut.xarray_xr7c8_nr)={vret} v(xdut.xarray_xr7c8_nl)=0
.ic v(xdut.xarray_xr7c9_q)={vret} v(xdut.xarray_xr7c9_qb)=0 v(xdut.xarray_xr7c9_nl)={vret} v(xdut.xarray_xr7c9_nr)=0
.ic v(xdut.xarray_xr7c10_qb)={vret} v(xdut.xarray_xr7c10_q)=0 v(xdut.xarray_xr7c10_nr)={vret} v(xdut.xarray_xr7c10_nl)=0
.ic v(xdut.xarray_xr7c11_q)={vret} v(xdut.xarray_xr7c11_qb)=0 v(xdut.xarray_xr7c11_nl)={vret} v(xdut.xarray_xr7c11_nr)=0
.ic v(xdut.xarray_xr7c12_qb)={vret} v(xdut.xarray_xr7c12_q)=0 v(xdut.xarray_xr7c12_nr)={vret} v(xdut.xarray_xr7c12_nl)=0
.ic v(xdut.xarray_xr7c13_q)={vret} v(xdut.xarray_xr7c13_qb)=0 v(xdut.xarray_xr7c13_nl)={vret} v(xdut.xarray_xr7c13_nr)=0
.ic v(xdut.xarray_xr7c14_qb)={vret} v(xdut.xarray_xr7c14_q)=0 v(xdut.xarray_xr7c14_nr)={vret} v(xdut.xarray_xr7c14_nl)=0
.ic v(xdut.xarray_xr7c15_q)={vret} v(xdut.xarray_xr7c15_qb)=0 v(xdut.xarray_xr7c15_nl)={vret} v(xdut.xarray_xr7c15_nr)=0
.ic v(xdut.xarray_xr8c0_q)={vret} v(xdut.xarray_xr8c0_qb)=0 v(xdut.xarray_xr8c0_nl)={vret} v(xdut.xarray_xr8c0_nr)=0
.ic v(xdut.xarray_xr8c1_qb)={vret} v(xdut.xarray_xr8c1_q)=0 v(xdut.xarray_xr8c1_nr)={vret} v(xdut.xarray_xr8c1_nl)=0
.ic v(xdut.xarray_xr8c2_q)={vret} v(xdut.xarray_xr8c2_qb)=0 v(xdut.xarray_xr8c2_nl)={vret} v(xdut.xarray_xr8c2_nr)=0
.ic v(xdut.xarray_xr8c3_qb)={vret} v(xdut.xarray_xr8c3_q)=0 v(xdut.xarray_xr8c3_nr)={vret} v(xdut.xarray_xr8c3_nl)=0
.ic v(xdut.xarray_xr8c4_q)={vret} v(xdut.xarray_xr8c4_qb)=0 v(xdut.xarray_xr8c4_nl)={vret} v(xdut.xarray_xr8c4_nr)=0
.ic v(xdut.xarray_xr8c5_qb)={vret} v(xdut.xarray_xr8c5_q)=0 v(xdut.xarray_xr8c5_nr)={vret} v(xdut.xarray_xr8c5_nl)=0
.ic v(xdut.xarray_xr8c6_q)={vret} v(xdut.xarray_xr8c6_qb)=0 v(xdut.xarray_xr8c6_nl)={vret} v(xdut.xarray_xr8c6_nr)=0
.ic v(xdut.xarray_xr8c7_qb)={vret} v(xdut.xarray_xr8c7_q)=0 v(xdut.xarray_xr8c7_nr)={vret} v(xdut.xarray_xr8c7_nl)=0
.ic v(xdut.xarray_xr8c8_q)={vret} v(xdut.xarray_xr8c8_qb)=0 v(xdut.xarray_xr8c8_nl)={vret} v(xdut.xarray_xr8c8_nr)=0
.ic v(xdut.xarray_xr8c9_qb)={vret} v(xdut.xarray_xr8c9_q)=0 v(xdut.xarray_xr8c9_nr)={vret} v(xdut.xarray_xr8c9_nl)=0
.ic v(xdut.xarray_xr8c10_q)={vret} v(xdut.xarray_xr8c10_qb)=0 v(xdut.xarray_xr8c10_nl)={vret} v(xdut.xarray_xr8c10_nr)=0
.ic v(xdut.xarray_xr8c11_qb)={vret} v(xdut.xarray_xr8c11_q)=0 v(xdut.xarray_xr8c11_nr)={vret} v(xdut.xarray_xr8c11_nl)=0
.ic v(xdut.xarray_xr8c12_q)={vret} v(xdut.xarray_xr8c12_qb)=0 v(xdut.xarray_xr8c12_nl)={vret} v(xdut.xarray_xr8c12_nr)=0
.ic v(xdut.xarray_xr8c13_qb)={vret} v(xdut.xarray_xr8c13_q)=0 v(xdut.xarray_xr8c13_nr)={vret} v(xdut.xarray_xr8c13_nl)=0
.ic v(xdut.xarray_xr8c14_q)={vret} v(xdut.xarray_xr8c14_qb)=0 v(xdut.xarray_xr8c14_nl)={vret} v(xdut.xarray_xr8c14_nr)=0
.ic v(xdut.xarray_xr8c15_qb)={vret} v(xdut.xarray_xr8c15_q)=0 v(xdut.xarray_xr8c15_nr)={vret} v(xdut.xarray_xr8c15_nl)=0
.ic v(xdut.xarray_xr9c0_qb)={vret} v(xdut.xarray_xr9c0_q)=0 v(xdut.xarray_xr9c0_nr)={vret} v(xdut.xarray_xr9c0_nl)=0
.ic v(xdut.xarray_xr9c1_q)={vret} v(xdut.xarray_xr9c1_qb)=0 v(xdut.xarray_xr9c1_nl)={vret} v(xdut.xarray_xr9c1_nr)=0
.ic v(xdut.xarray_xr9c2_qb)={vret} v(xdut.xarray_xr9c2_q)=0 v(xdut.xarray_xr9c2_nr)={vret} v(xdut.xarray_xr9c2_nl)=0
.ic v(xdut.xarray_xr9c3_q)={vret} v(xdut.xarray_xr9c3_qb)=0 v(xdut.xarray_xr9c3_nl)={vret} v(xdut.xarray_xr9c3_nr)=0
.ic v(xdut.xarray_xr9c4_qb)={vret} v(xdut.xarray_xr9c4_q)=0 v(xdut.xarray_xr9c4_nr)={vret} v(xdut.xarray_xr9c4_nl)=0
.ic v(xdut.xarray_xr9c5_q)={vret} v(xdut.xarray_xr9c5_qb)=0 v(xdut.xarray_xr9c5_nl)={vret} v(xdut.xarray_xr9c5_nr)=0
.ic v(xdut.xarray_xr9c6_qb)={vret} v(xdut.xarray_xr9c6_q)=0 v(xdut.xarray_xr9c6_nr)={vret} v(xdut.xarray_xr9c6_nl)=0
.ic v(xdut.xarray_xr9c7_q)={vret} v(xdut.xarray_xr9c7_qb)=0 v(xdut.xarray_xr9c7_nl)={vret} v(xdut.xarray_xr9c7_nr)=0
.ic v(xdut.xarray_xr9c8_qb)={vret} v(xdut.xarray_xr9c8_q)=0 v(xdut.xarray_xr9c8_nr)={vret} v(xdut.xarray_xr9c8_nl)=0
.ic v(xdut.xarray_xr9c9_q)={vret} v(xdut.xarray_xr9c9_qb)=0 v(xdut.xarray_xr9c9_nl)={vret} v(xdut.xarray_xr9c9_nr)=0
.ic v(xdut.xarray_xr9c10_qb)={vret} v(xdut.xarray_xr9c10_q)=0 v(xdut.xarray_xr9c10_nr)={vret} v(xdut.xarray_xr9c10_nl)=0
.ic v(xdut.xarray_xr9c11_q)={vret} v(xdut.xarray_xr9c11_qb)=0 v(xdut.xarray_xr9c11_nl)={vret} v(xdut.xarray_xr9c11_nr)=0
.ic v(xdut.xarray_xr9c12_qb)={vret} v(xdut.xarray_xr9c12_q)=0 v(xdut.xarray_xr9c12_nr)={vret} v(xdut.xarray_xr9c12_nl)=0
.ic v(xdut.xarray_xr9c13_q)={vret} v(xdut.xarray_xr9c13_qb)=0 v(xdut.xarray_xr9c13_nl)={vret} v(xdut.xarray_xr9c13_nr)=0
.ic v(xdut.xarray_xr9c14_qb)={vret} v(xdut.xarray_xr9c14_q)=0 v(xdut.xarray_xr9c14_nr)={vret} v(xdut.xarray_xr9c14_nl)=0
.ic v(xdut.xarray_xr9c15_q)={vret} v(xdut.xarray_xr9c15_qb)=0 v(xdut.xarray_xr9c15_nl)={vret} v(xdut.xarray_xr9c15_nr)=0
.ic v(xdut.xarray_xr10c0_q)={vret} v(xdut.xarray_xr10c0_qb)=0 v(xdut.xarray_xr10c0_nl)={vret} v(xdut.xarray_xr10c0_nr)=0
.ic v(xdut.xarray_xr10c1_qb)={vret} v(xdut.xarray_xr10c1_q)=0 v(xdut.xarray_xr10c1_nr)={vret} v(xdut.xarray_xr10c1_nl)=0
.ic v(xdut.xarray_xr10c2_q)={vret} v(xdut.xarray_xr10c2_qb)=0 v(xdut.xarray_xr10c2_nl)={vret} v(xdut.xarray_xr10c2_nr)=0
.ic v(xdut.xarray_xr10c3_qb)={vret} v(xdut.xarray_xr10c3_q)=0 v(xdut.xarray_xr10c3_nr)={vret} v(xdut.xarray_xr10c3_nl)=0
.ic v(xdut.xarray_xr10c4_q)={vret} v(xdut.xarray_xr10c4_qb)=0 v(xdut.xarray_xr10c4_nl)={vret} v(xdut.xarray_xr10c4_nr)=0
.ic v(xdut.xarray_xr10c5_qb)={vret} v(xdut.xarray_xr10c5_q)=0 v(xdut.xarray_xr10c5_nr)={vret} v(xdut.xarray_xr10c5_nl)=0
.ic v(xdut.xarray_xr10c6_q)={vret} v(xdut.xarray_xr10c6_qb)=0 v(xdut.xarray_xr10c6_nl)={vret} v(xdut.xarray_xr10c6_nr)=0
.ic v(xdut.xarray_xr10c7_qb)={vret} v(xdut.xarray_xr10c7_q)=0 v(xdut.xarray_xr10c7_nr)={vret} v(xdut.xarray_xr10c7_nl)=0
.ic v(xdut.xarray_xr10c8_q)={vret} v(xdut.xarray_xr10c8_qb)=0 v(xdut.xarray_xr10c8_nl)={vret} v(xdut.xarray_xr10c8_nr)=0
.ic v(xdut.xarray_xr10c9_qb)={vret} v(xdut.xarray_xr10c9_q)=0 v(xdut.xarray_xr10c9_nr)={vret} v(xdut.xarray_xr10c9_nl)=0
.ic v(xdut.xarray_xr10c10_q)={vret} v(xdut.xarray_xr10c10_qb)=0 v(xdut.xarray_xr10c10_nl)={vret} v(xdut.xarray_xr10c10_nr)=0
.ic v(xdut.xarray_xr10c11_qb)={vret} v(xdut.xarray_xr10c11_q)=0 v(xdut.xarray_xr10c11_nr)={vret} v(xdut.xarray_xr10c11_nl)=0
.ic v(xdut.xarray_xr10c12_q)={vret} v(xdut.xarray_xr10c12_qb)=0 v(xdut.xarray_xr10c12_nl)={vret} v(xdut.xarray_xr10c12_nr)=0
.ic v(xdut.xarray_xr10c13_qb)={vret} v(xdut.xarray_xr10c13_q)=0 v(xdut.xarray_xr10c13_nr)={vret} v(xdut.xarray_xr10c13_nl)=0
.ic v(xdut.xarray_xr10c14_q)={vret} v(xdut.xarray_xr10c14_qb)=0 v(xdut.xarray_xr10c14_nl)={vret} v(xdut.xarray_xr10c14_nr)=0
.ic v(xdut.xarray_xr10c15_qb)={vret} v(xdut.xarray_xr10c15_q)=0 v(xdut.xarray_xr10c15_nr)={vret} v(xdut.xarray_xr10c15_nl)=0
.ic v(xdut.xarray_xr11c0_qb)={vret} v(xdut.xarray_xr11c0_q)=0 v(xdut.xarray_xr11c0_nr)={vret} v(xdut.xarray_xr11c0_nl)=0
.ic v(xdut.xarray_xr11c1_q)={vret} v(xdut.xarray_xr11c1_qb)=0 v(xdut.xarray_xr11c1_nl)={vret} v(xdut.xarray_xr11c1_nr)=0
.ic v(xdut.xarray_xr11c2_qb)={vret} v(xdut.xarray_xr11c2_q)=0 v(xdut.xarray_xr11c2_nr)={vret} v(xdut.xarray_xr11c2_nl)=0
.ic v(xdut.xarray_xr11c3_q)={vret} v(xdut.xarray_xr11c3_qb)=0 v(xdut.xarray_xr11c3_nl)={vret} v(xdut.xarray_xr11c3_nr)=0
.ic v(xdut.xarray_xr11c4_qb)={vret} v(xdut.xarray_xr11c4_q)=0 v(xdut.xarray_xr11c4_nr)={vret} v(xdut.xarray_xr11c4_nl)=0
.ic v(xdut.xarray_xr11c5_q)={vret} v(xdut.xarray_xr11c5_qb)=0 v(xdut.xarray_xr11c5_nl)={vret} v(xdut.xarray_xr11c5_nr)=0
.ic v(xdut.xarray_xr11c6_qb)={vret} v(xdut.xarray_xr11c6_q)=0 v(xdut.xarray_xr11c6_nr)={vret} v(xdut.xarray_xr11c6_nl)=0
.ic v(xdut.xarray_xr11c7_q)={vret} v(xdut.xarray_xr11c7_qb)=0 v(xdut.xarray_xr11c7_nl)={vret} v(xdut.xarray_xr11c7_nr)=0
.ic v(xdut.xarray_xr11c8_qb)={vret} v(xdut.xarray_xr11c8_q)=0 v(xdut.xarray_xr11c8_nr)={vret} v(xdut.xarray_xr11c8_nl)=0
.ic v(xdut.xarray_xr11c9_q)={vret} v(xdut.xarray_xr11c9_qb)=0 v(xdut.xarray_xr11c9_nl)={vret} v(xdut.xarray_xr11c9_nr)=0
.ic v(xdut.xarray_xr11c10_qb)={vret} v(xdut.xarray_xr11c10_q)=0 v(xdut.xarray_xr11c10_nr)={vret} v(xdut.xarray_xr11c10_nl)=0
.ic v(xdut.xarray_xr11c11_q)={vret} v(xdut.xarray_xr11c11_qb)=0 v(xdut.xarray_xr11c11_nl)={vret} v(xdut.xarray_xr11c11_nr)=0
.ic v(xdut.xarray_xr11c12_qb)={vret} v(xdut.xarray_xr11c12_q)=0 v(xdut.xarray_xr11c12_nr)={vret} v(xdut.xarray_xr11c12_nl)=0
.ic v(xdut.xarray_xr11c13_q)={vret} v(xdut.xarray_xr11c13_qb)=0 v(xdut.xarray_xr11c13_nl)={vret} v(xdut.xarray_xr11c13_nr)=0
.ic v(xdut.xarray_xr11c14_qb)={vret} v(xdut.xarray_xr11c14_q)=0 v(xdut.xarray_xr11c14_nr)={vret} v(xdut.xarray_xr11c14_nl)=0
.ic v(xdut.xarray_xr11c15_q)={vret} v(xdut.xarray_xr11c15_qb)=0 v(xdut.xarray_xr11c15_nl)={vret} v(xdut.xarray_xr11c15_nr)=0
.ic v(xdut.xarray_xr12c0_q)={vret} v(xdut.xarray_xr12c0_qb)=0 v(xdut.xarray_xr12c0_nl)={vret} v(xdut.xarray_xr12c0_nr)=0
.ic v(xdut.xarray_xr12c1_qb)={vret} v(xdut.xarray_xr12c1_q)=0 v(xdut.xarray_xr12c1_nr)={vret} v(xdut.xarray_xr12c1_nl)=0
.ic v(xdut.xarray_xr12c2_q)={vret} v(xdut.xarray_xr12c2_qb)=0 v(xdut.xarray_xr12c2_nl)={vret} v(xdut.xarray_xr12c2_nr)=0
.ic v(xdut.xarray_xr12c3_qb)={vret} v(xdut.xarray_xr12c3_q)=0 v(xdut.xarray_xr12c3_nr)={vret} v(xdut.xarray_xr12c3_nl)=0
.ic v(xdut.xarray_xr12c4_q)={vret} v(xdut.xarray_xr12c4_qb)=0 v(xdut.xarray_xr12c4_nl)={vret} v(xdut.xarray_xr12c4_nr)=0
.ic v(xdut.xarray_xr12c5_qb)={vret} v(xdut.xarray_xr12c5_q)=0 v(xdut.xarray_xr12c5_nr)={vret} v(xdut.xarray_xr12c5_nl)=0
.ic v(xdut.xarray_xr12c6_q)={vret} v(xdut.xarray_xr12c6_qb)=0 v(xdut.xarray_xr12c6_nl)={vret} v(xdut.xarray_xr12c6_nr)=0
.ic v(xdut.xarray_xr12c7_qb)={vret} v(xdut.xarray_xr12c7_q)=0 v(xdut.xarray_xr12c7_nr)={vret} v(xdut.xarray_xr12c7_nl)=0
.ic v(xdut.xarray_xr12c8_q)={vret} v(xdut.xarray_xr12c8_qb)=0 v(xdut.xarray_xr12c8_nl)={vret} v(xdut.xarray_xr12c8_nr)=0
.ic v(xdut.xarray_xr12c9_qb)={vret} v(xdut.xarray_xr12c9_q)=0 v(xdut.xarray_xr12c9_nr)={vret} v(xdut.xarray_xr12c9_nl)=0
.ic v(xdut.xarray_xr12c10_q)={vret} v(xdut.xarray_xr12c10_qb)=0 v(xdut.xarray_xr12c10_nl)={vret} v(xdut.xarray_xr12c10_nr)=0
.ic v(xdut.xarray_xr12c11_qb)={vret} v(xdut.xarray_xr12c11_q)=0 v(xdut.xarray_xr12c11_nr)={vret} v(xdut.xarray_xr12c11_nl)=0
.ic v(xdut.xarray_xr12c12_q)={vret} v(xdut.xarray_xr12c12_qb)=0 v(xdut.xarray_xr12c12_nl)={vret} v(xdut.xarray_xr12c12_nr)=0
.ic v(xdut.xarray_xr12c13_qb)={vret} v(xdut.xarray_xr12c13_q)=0 v(xdut.xarray_xr12c13_nr)={vret} v(xdut.xarray_xr12c13_nl)=0
.ic v(xdut.xarray_xr12c14_q)={vret} v(xdut.xarray_xr12c14_qb)=0 v(xdut.xarray_xr12c14_nl)={vret} v(xdut.xarray_xr12c14_nr)=0
.ic v(xdut.xarray_xr12c15_qb)={vret} v(xdut.xarray_xr12c15_q)=0 v(xdut.xarray_xr12c15_nr)={vret} v(xdut.xarray_xr12c15_nl)=0
.ic v(xdut.xarray_xr13c0_qb)={vret} v(xdut.xarray_xr13c0_q)=0 v(xdut.xarray_xr13c0_nr)={vret} v(xdut.xarray_xr13c0_nl)=0
.ic v(xdut.xarray_xr13c1_q)={vret} v(xdut.xarray_xr13c1_qb)=0 v(xdut.xarray_xr13c1_nl)={vret} v(xdut.xarray_xr13c1_nr)=0
.ic v(xdut.xarray_xr13c2_qb)={vret} v(xdut.xarray_xr13c2_q)=0 v(xdut.xarray_xr13c2_nr)={vret} v(xdut.xarray_xr13c2_nl)=0
.ic v(xdut.xarray_xr13c3_q)={vret} v(xdut.xarray_xr13c3_qb)=0 v(xdut.xarray_xr13c3_nl)={vret} v(xdut.xarray_xr13c3_nr)=0
.ic v(xdut.xarray_xr13c4_qb)={vret} v(xdut.xarray_xr13c4_q)=0 v(xdut.xarray_xr13c4_nr)={vret} v(xdut.xarray_xr13c4_nl)=0
.ic v(xdut.xarray_xr13c5_q)={vret} v(xdut.xarray_xr13c5_qb)=0 v(xdut.xarray_xr13c5_nl)={vret} v(xdut.xarray_xr13c5_nr)=0
.ic v(xdut.xarray_xr13c6_qb)={vret} v(xdut.xarray_xr13c6_q)=0 v(xdut.xarray_xr13c6_nr)={vret} v(xdut.xarray_xr13c6_nl)=0
.ic v(xdut.xarray_xr13c7_q)={vret} v(xdut.xarray_xr13c7_qb)=0 v(xdut.xarray_xr13c7_nl)={vret} v(xdut.xarray_xr13c7_nr)=0
.ic v(xdut.xarray_xr13c8_qb)={vret} v(xdut.xarray_xr13c8_q)=0 v(xdut.xarray_xr13c8_nr)={vret} v(xdut.xarray_xr13c8_nl)=0
.ic v(xdut.xarray_xr13c9_q)={vret} v(xdut.xarray_xr13c9_qb)=0 v(xdut.xarray_xr13c9_nl)={vret} v(xdut.xarray_xr13c9_nr)=0
.ic v(xdut.xarray_xr13c10_qb)={vret} v(xdut.xarray_xr13c10_q)=0 v(xdut.xarray_xr13c10_nr)={vret} v(xdut.xarray_xr13c10_nl)=0
.ic v(xdut.xarray_xr13c11_q)={vret} v(xdut.xarray_xr13c11_qb)=0 v(xdut.xarray_xr13c11_nl)={vret} v(xdut.xarray_xr13c11_nr)=0
.ic v(xdut.xarray_xr13c12_qb)={vret} v(xdut.xarray_xr13c12_q)=0 v(xdut.xarray_xr13c12_nr)={vret} v(xdut.xarray_xr13c12_nl)=0
.ic v(xdut.xarray_xr13c13_q)={vret} v(xdut.xarray_xr13c13_qb)=0 v(xdut.xarray_xr13c13_nl)={vret} v(xdut.xarray_xr13c13_nr)=0
.ic v(xdut.xarray_xr13c14_qb)={vret} v(xdut.xarray_xr13c14_q)=0 v(xdut.xarray_xr13c14_nr)={vret} v(xdut.xarray_xr13c14_nl)=0
.ic v(xdut.xarray_xr13c15_q)={vret} v(xdut.xarray_xr13c15_qb)=0 v(xdut.xarray_xr13c15_nl)={vret} v(xdut.xarray_xr13c15_nr)=0
.ic v(xdut.xarray_xr14c0_q)={vret} v(xdut.xarray_xr14c0_qb)=0 v(xdut.xarray_xr14c0_nl)={vret} v(xdut.xarray_xr14c0_nr)=0
.ic v(xdut.xarray_xr14c1_qb)={vret} v(xdut.xarray_xr14c1_q)=0 v(xdut.xarray_xr14c1_nr)={vret} v(xdut.xarray_xr14c1_nl)=0
.ic v(xdut.xarray_xr14c2_q)={vret} v(xdut.xarray_xr14c2_qb)=0 v(xdut.xarray_xr14c2_nl)={vret} v(xdut.xarray_xr14c2_nr)=0
.ic v(xdut.xarray_xr14c3_qb)={vret} v(xdut.xarray_xr14c3_q)=0 v(xdut.xarray_xr14c3_nr)={vret} v(xdut.xarray_xr14c3_nl)=0
.ic v(xdut.xarray_xr14c4_q)={vret} v(xdut.xarray_xr14c4_qb)=0 v(xdut.xarray_xr14c4_nl)={vret} v(xdut.xarray_xr14c4_nr)=0
.ic v(xdut.xarray_xr14c5_qb)={vret} v(xdut.xarray_xr14c5_q)=0 v(xdut.xarray_xr14c5_nr)={vret} v(xdut.xarray_xr14c5_nl)=0
.ic v(xdut.xarray_xr14c6_q)={vret} v(xdut.xarray_xr14c6_qb)=0 v(xdut.xarray_xr14c6_nl)={vret} v(xdut.xarray_xr14c6_nr)=0
.ic v(xdut.xarray_xr14c7_qb)={vret} v(xdut.xarray_xr14c7_q)=0 v(xdut.xarray_xr14c7_nr)={vret} v(xdut.xarray_xr14c7_nl)=0
.ic v(xdut.xarray_xr14c8_q)={vret} v(xdut.xarray_xr14c8_qb)=0 v(xdut.xarray_xr14c8_nl)={vret} v(xdut.xarray_xr14c8_nr)=0
.ic v(xdut.xarray_xr14c9_qb)={vret} v(xdut.xarray_xr14c9_q)=0 v(xdut.xarray_xr14c9_nr)={vret} v(xdut.xarray_xr14c9_nl)=0
.ic v(xdut.xarray_xr14c10_q)={vret} v(xdut.xarray_xr14c10_qb)=0 v(xdut.xarray_xr14c10_nl)={vret} v(xdut.xarray_xr14c10_nr)=0
.ic v(xdut.xarray_xr14c11_qb)={vret} v(xdut.xarray_xr14c11_q)=0 v(xdut.xarray_xr14c11_nr)={vret} v(xdut.xarray_xr14c11_nl)=0
.ic v(xdut.xarray_xr14c12_q)={vret} v(xdut.xarray_xr14c12_qb)=0 v(xdut.xarray_xr14c12_nl)={vret} v(xdut.xarray_xr14c12_nr)=0
.ic v(xdut.xarray_xr14c13_qb)={vret} v(xdut.xarray_xr14c13_q)=0 v(xdut.xarray_xr14c13_nr)={vret} v(xdut.xarray_xr14c13_nl)=0
.ic v(xdut.xarray_xr14c14_q)={vret} v(xdut.xarray_xr14c14_qb)=0 v(xdut.xarray_xr14c14_nl)={vret} v(xdut.xarray_xr14c14_nr)=0
.ic v(xdut.xarray_xr14c15_qb)={vret} v(xdut.xarray_xr14c15_q)=0 v(xdut.xarray_xr14c15_nr)={vret} v(xdut.xarray_xr14c15_nl)=0
.ic v(xdut.xarray_xr15c0_qb)={vret} v(xdut.xarray_xr15c0_q)=0 v(xdut.xarray_xr15c0_nr)={vret} v(xdut.xarray_xr15c0_nl)=0
.ic v(xdut.xarray_xr15c1_q)={vret} v(xdut.xarray_xr15c1_qb)=0 v(xdut.xarray_xr15c1_nl)={vret} v(xdut.xarray_xr15c1_nr)=0
.ic v(xdut.xarray_xr15c2_qb)={vret} v(xdut.xarray_xr15c2_q)=0 v(xdut.xarray_xr15c2_nr)={vret} v(xdut.xarray_xr15c2_nl)=0
.ic v(xdut.xarray_xr15c3_q)={vret} v(xdut.xarray_xr15c3_qb)=0 v(xdut.xarray_xr15c3_nl)={vret} v(xdut.xarray_xr15c3_nr)=0
.ic v(xdut.xarray_xr15c4_qb)={vret} v(xdut.xarray_xr15c4_q)=0 v(xdut.xarray_xr15c4_nr)={vret} v(xdut.xarray_xr15c4_nl)=0
.ic v(xdut.xarray_xr15c5_q)={vret} v(xdut.xarray_xr15c5_qb)=0 v(xdut.xarray_xr15c5_nl)={vret} v(xdut.xarray_xr15c5_nr)=0
.ic v(xdut.xarray_xr15c6_qb)={vret} v(xdut.xarray_xr15c6_q)=0 v(xdut.xarray_xr15c6_nr)={vret} v(xdut.xarray_xr15c6_nl)=0
.ic v(xdut.xarray_xr15c7_q)={vret} v(xdut.xarray_xr15c7_qb)=0 v(xdut.xarray_xr15c7_nl)={vret} v(xdut.xarray_xr15c7_nr)=0
.ic v(xdut.xarray_xr15c8_qb)={vret} v(xdut.xarray_xr15c8_q)=0 v(xdut.xarray_xr15c8_nr)={vret} v(xdut.xarray_xr15c8_nl)=0
.ic v(xdut.xarray_xr15c9_q)={vret} v(xdut.xarray_xr15c9_qb)=0 v(xdut.xarray_xr15c9_nl)={vret} v(xdut.xarray_xr15c9_nr)=0
.ic v(xdut.xarray_xr15c10_qb)={vret} v(xdut.xarray_xr15c10_q)=0 v(xdut.xarray_xr15c10_nr)={vret} v(xdut.xarray_xr15c10_nl)=0
.ic v(xdut.xarray_xr15c11_q)={vret} v(xdut.xarray_xr15c11_qb)=0 v(xdut.xarray_xr15c11_nl)={vret} v(xdut.xarray_xr15c11_nr)=0
.ic v(xdut.xarray_xr15c12_qb)={vret} v(xdut.xarray_xr15c12_q)=0 v(xdut.xarray_xr15c12_nr)={vret} v(xdut.xarray_xr15c12_nl)=0
.ic v(xdut.xarray_xr15c13_q)={vret} v(xdut.xarray_xr15c13_qb)=0 v(xdut.xarray_xr15c13_nl)={vret} v(xdut.xarray_xr15c13_nr)=0
.ic v(xdut.xarray_xr15c14_qb)={vret} v(xdut.xarray_xr15c14_q)=0 v(xdut.xarray_xr15c14_nr)={vret} v(xdut.xarray_xr15c14_nl)=0
.ic v(xdut.xarray_xr15c15_q)={vret} v(xdut.xarray_xr15c15_qb)=0 v(xdut.xarray_xr15c15_nl)={vret} v(xdut.xarray_xr15c15_nr)=0

* ----------------------------------------------------------------------------
* Run and read-out
* ----------------------------------------------------------------------------

* Leakage is read in the last of two 1 us windows, which must agree within 2%.
.option gmin=1e-15 method=gear
.tran 1n 4u 0 100n

.control
set num_threads=1
save i(vvdda) i(vvret) v(vvdd)
run
meas tran vdda_early avg i(vvdda) from=2u to=3u
meas tran vdda_late  avg i(vvdda) from=3u to=4u
meas tran vret_early avg i(vvret) from=2u to=3u
meas tran vret_late  avg i(vvret) from=3u to=4u
meas tran vvdd_end   find v(vvdd) at=4u
let leakage_na = 1e9 * (abs(vdda_late) + abs(vret_late))
let early_na   = 1e9 * (abs(vdda_early) + abs(vret_early))
let settle_pct = 100 * abs(leakage_na - early_na) / leakage_na
let vdda_na    = 1e9 * abs(vdda_late)
let vret_na    = 1e9 * abs(vret_late)
let vvdd_mv    = 1e3 * vvdd_end
print leakage_na early_na settle_pct vdda_na vret_na vvdd_mv
.endc

.end
