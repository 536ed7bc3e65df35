* periphery_wordline.sp   row decode and wordline driver timing
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vvdd  vvdd  0  {vdd}
vret  vret  0  {vret}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* WLEN opens at 2 ns and 22 ns. The address moves from row 4 to row 5 while
* WLEN is low, so row 4 must stay low during the second pulse.
ven   ens   0  pulse(0 {vdd} 2n 150p 150p 9.85n 20n)
va0   a0s   0  pwl(0 0 14n 0 14.15n {vdd})
ren   ens   eni  1k
ra0   a0s   a0i  1k

xben  eni  0 0 vdd vdd  wlen  sky130_fd_sc_hd__buf_2
xba0  a0i  0 0 vdd vdd  a0    sky130_fd_sc_hd__buf_2
xba1  0    0 0 vdd vdd  a1    sky130_fd_sc_hd__buf_2
xba2  vdd  0 0 vdd vdd  a2    sky130_fd_sc_hd__buf_2
xba3  0    0 0 vdd vdd  a3    sky130_fd_sc_hd__buf_2

* precharge off while a wordline is open
xbpre eni  0 0 vdd vdd  preb  sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* Decoder and drivers
* ----------------------------------------------------------------------------
xpdl  a0 a1 wlen  pbl0 pbl1 pbl2 pbl3  vdd 0  ulvr_predecoder
xpdh  a2 a3 vdd   pbh0 pbh1 pbh2 pbh3  vdd 0  ulvr_predecoder

xnor0   pbl0 pbh0  y0   vdd 0  ulvr_row_nor
xnor1   pbl1 pbh0  y1   vdd 0  ulvr_row_nor
xnor2   pbl2 pbh0  y2   vdd 0  ulvr_row_nor
xnor3   pbl3 pbh0  y3   vdd 0  ulvr_row_nor
xnor4   pbl0 pbh1  y4   vdd 0  ulvr_row_nor
xnor5   pbl1 pbh1  y5   vdd 0  ulvr_row_nor
xnor6   pbl2 pbh1  y6   vdd 0  ulvr_row_nor
xnor7   pbl3 pbh1  y7   vdd 0  ulvr_row_nor
xnor8   pbl0 pbh2  y8   vdd 0  ulvr_row_nor
xnor9   pbl1 pbh2  y9   vdd 0  ulvr_row_nor
xnor10  pbl2 pbh2  y10  vdd 0  ulvr_row_nor
xnor11  pbl3 pbh2  y11  vdd 0  ulvr_row_nor
xnor12  pbl0 pbh3  y12  vdd 0  ulvr_row_nor
xnor13  pbl1 pbh3  y13  vdd 0  ulvr_row_nor
xnor14  pbl2 pbh3  y14  vdd 0  ulvr_row_nor
xnor15  pbl3 pbh3  y15  vdd 0  ulvr_row_nor

xwd0   y0   wl0   vdd 0  ulvr_wl_driver
xwd1   y1   wl1   vdd 0  ulvr_wl_driver
xwd2   y2   wl2   vdd 0  ulvr_wl_driver
xwd3   y3   wl3   vdd 0  ulvr_wl_driver
xwd4   y4   wl4   vdd 0  ulvr_wl_driver
xwd5   y5   wl5   vdd 0  ulvr_wl_driver
xwd6   y6   wl6   vdd 0  ulvr_wl_driver
xwd7   y7   wl7   vdd 0  ulvr_wl_driver
xwd8   y8   wl8   vdd 0  ulvr_wl_driver
xwd9   y9   wl9   vdd 0  ulvr_wl_driver
xwd10  y10  wl10  vdd 0  ulvr_wl_driver
xwd11  y11  wl11  vdd 0  ulvr_wl_driver
xwd12  y12  wl12  vdd 0  ulvr_wl_driver
xwd13  y13  wl13  vdd 0  ulvr_wl_driver
xwd14  y14  wl14  vdd 0  ulvr_wl_driver
xwd15  y15  wl15  vdd 0  ulvr_wl_driver

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Rows 4 and 5 carry their 16 cells, on 16 precharged columns. The other
* rows stay low and carry their wire only.
.param cwire = 15f
cwl0   wl0   0  {cwire}
cwl1   wl1   0  {cwire}
cwl2   wl2   0  {cwire}
cwl3   wl3   0  {cwire}
cwl4   wl4   0  {cwire}
cwl5   wl5   0  {cwire}
cwl6   wl6   0  {cwire}
cwl7   wl7   0  {cwire}
cwl8   wl8   0  {cwire}
cwl9   wl9   0  {cwire}
cwl10  wl10  0  {cwire}
cwl11  wl11  0  {cwire}
cwl12  wl12  0  {cwire}
cwl13  wl13  0  {cwire}
cwl14  wl14  0  {cwire}
cwl15  wl15  0  {cwire}

xr4c0   bl0  blb0  wl4 vvdd vret 0  ulvr_cell
xr4c1   bl1  blb1  wl4 vvdd vret 0  ulvr_cell
xr4c2   bl2  blb2  wl4 vvdd vret 0  ulvr_cell
xr4c3   bl3  blb3  wl4 vvdd vret 0  ulvr_cell
xr4c4   bl4  blb4  wl4 vvdd vret 0  ulvr_cell
xr4c5   bl5  blb5  wl4 vvdd vret 0  ulvr_cell
xr4c6   bl6  blb6  wl4 vvdd vret 0  ulvr_cell
xr4c7   bl7  blb7  wl4 vvdd vret 0  ulvr_cell
xr4c8   bl8  blb8  wl4 vvdd vret 0  ulvr_cell
xr4c9   bl9  blb9  wl4 vvdd vret 0  ulvr_cell
xr4c10  bl10 blb10 wl4 vvdd vret 0  ulvr_cell
xr4c11  bl11 blb11 wl4 vvdd vret 0  ulvr_cell
xr4c12  bl12 blb12 wl4 vvdd vret 0  ulvr_cell
xr4c13  bl13 blb13 wl4 vvdd vret 0  ulvr_cell
xr4c14  bl14 blb14 wl4 vvdd vret 0  ulvr_cell
xr4c15  bl15 blb15 wl4 vvdd vret 0  ulvr_cell

xr5c0   bl0  blb0  wl5 vvdd vret 0  ulvr_cell
xr5c1   bl1  blb1  wl5 vvdd vret 0  ulvr_cell
xr5c2   bl2  blb2  wl5 vvdd vret 0  ulvr_cell
xr5c3   bl3  blb3  wl5 vvdd vret 0  ulvr_cell
xr5c4   bl4  blb4  wl5 vvdd vret 0  ulvr_cell
xr5c5   bl5  blb5  wl5 vvdd vret 0  ulvr_cell
xr5c6   bl6  blb6  wl5 vvdd vret 0  ulvr_cell
xr5c7   bl7  blb7  wl5 vvdd vret 0  ulvr_cell
xr5c8   bl8  blb8  wl5 vvdd vret 0  ulvr_cell
xr5c9   bl9  blb9  wl5 vvdd vret 0  ulvr_cell
xr5c10  bl10 blb10 wl5 vvdd vret 0  ulvr_cell
xr5c11  bl11 blb11 wl5 vvdd vret 0  ulvr_cell
xr5c12  bl12 blb12 wl5 vvdd vret 0  ulvr_cell
xr5c13  bl13 blb13 wl5 vvdd vret 0  ulvr_cell
xr5c14  bl14 blb14 wl5 vvdd vret 0  ulvr_cell
xr5c15  bl15 blb15 wl5 vvdd vret 0  ulvr_cell

xpre0   preb 0  bl0  blb0   vdd 0  ulvr_precharge
xpre1   preb 0  bl1  blb1   vdd 0  ulvr_precharge
xpre2   preb 0  bl2  blb2   vdd 0  ulvr_precharge
xpre3   preb 0  bl3  blb3   vdd 0  ulvr_precharge
xpre4   preb 0  bl4  blb4   vdd 0  ulvr_precharge
xpre5   preb 0  bl5  blb5   vdd 0  ulvr_precharge
xpre6   preb 0  bl6  blb6   vdd 0  ulvr_precharge
xpre7   preb 0  bl7  blb7   vdd 0  ulvr_precharge
xpre8   preb 0  bl8  blb8   vdd 0  ulvr_precharge
xpre9   preb 0  bl9  blb9   vdd 0  ulvr_precharge
xpre10  preb 0  bl10 blb10  vdd 0  ulvr_precharge
xpre11  preb 0  bl11 blb11  vdd 0  ulvr_precharge
xpre12  preb 0  bl12 blb12  vdd 0  ulvr_precharge
xpre13  preb 0  bl13 blb13  vdd 0  ulvr_precharge
xpre14  preb 0  bl14 blb14  vdd 0  ulvr_precharge
xpre15  preb 0  bl15 blb15  vdd 0  ulvr_precharge

.save v(wlen) v(y5) v(wl5) v(wl4) v(wl1) v(wl6) v(vdd)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control
tran 5p 34n 0 10p
let half = vdd[0] / 2
let low = vdd[0] / 10
let high = vdd[0] * 9 / 10
meas tran t_en    when v(wlen)=$&half rise=2
meas tran t_y     when v(y5)=$&half   rise=1
meas tran t_wl    when v(wl5)=$&half  rise=1
meas tran t_wl10  when v(wl5)=$&low   rise=1
meas tran t_wl90  when v(wl5)=$&high  rise=1
meas tran t_enoff when v(wlen)=$&half fall=2
meas tran t_wloff when v(wl5)=$&half  fall=1
meas tran wl4_max max v(wl4) from=22n to=34n
meas tran wl1_max max v(wl1) from=22n to=34n
meas tran wl6_max max v(wl6) from=22n to=34n
let decode_ns   = 1e9 * (t_y - t_en)
let driver_ns   = 1e9 * (t_wl - t_y)
let wl_delay_ns = 1e9 * (t_wl - t_en)
let wl_rise_ps  = 1e12 * (t_wl90 - t_wl10)
let wl_off_ns   = 1e9 * (t_wloff - t_enoff)
let other = wl4_max
if wl1_max gt other
  let other = wl1_max
end
if wl6_max gt other
  let other = wl6_max
end
let other_mv    = 1000 * other
print decode_ns driver_ns wl_delay_ns wl_rise_ps wl_off_ns other_mv
.endc
