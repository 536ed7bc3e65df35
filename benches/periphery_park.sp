* periphery_park.sp   parked column, static current and bitline levels
* ============================================================================

.option gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each periphery block has its own VDD source so that its current can be
* read. The cells sit on VRET, as in retention.
vddwr   vddwr   0  {vdd}
vddpre  vddpre  0  {vdd}
vddsa   vddsa   0  {vdd}
vddrow  vddrow  0  {vdd}
vddio   vddio   0  {vdd}
vret    vret    0  {vret}

* ----------------------------------------------------------------------------
* Control held in the park state
* ----------------------------------------------------------------------------
* PARK and PREB high, WLEN, WREN and SAE low. Column 0 holds D at 0 and
* column 1 at 1, so both sides of the write driver are covered.
vhi  his  0  {vdd}
rhi  his  hii  1k
rlo  0    loi  1k

xbpark  hii  0 0 vddio vddio  park  sky130_fd_sc_hd__buf_2
xbpreb  hii  0 0 vddio vddio  preb  sky130_fd_sc_hd__buf_2
xbwlen  loi  0 0 vddio vddio  wlen  sky130_fd_sc_hd__buf_2
xbwren  loi  0 0 vddio vddio  wren  sky130_fd_sc_hd__buf_2
xbsae   loi  0 0 vddio vddio  sae   sky130_fd_sc_hd__buf_2
xbd0    loi  0 0 vddio vddio  d0    sky130_fd_sc_hd__buf_2
xbd1    hii  0 0 vddio vddio  d1    sky130_fd_sc_hd__buf_2
xba0    loi  0 0 vddio vddio  a0    sky130_fd_sc_hd__buf_2
xba1    hii  0 0 vddio vddio  a1    sky130_fd_sc_hd__buf_2
xba2    loi  0 0 vddio vddio  a2    sky130_fd_sc_hd__buf_2
xba3    hii  0 0 vddio vddio  a3    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Decoder and wordline drivers
* ----------------------------------------------------------------------------
xpdl  a0 a1 wlen    pbl0 pbl1 pbl2 pbl3  vddrow 0  ulvr_predecoder
xpdh  a2 a3 vddrow  pbh0 pbh1 pbh2 pbh3  vddrow 0  ulvr_predecoder

xnor0   pbl0 pbh0  y0   vddrow 0  ulvr_row_nor
xnor1   pbl1 pbh0  y1   vddrow 0  ulvr_row_nor
xnor2   pbl2 pbh0  y2   vddrow 0  ulvr_row_nor
xnor3   pbl3 pbh0  y3   vddrow 0  ulvr_row_nor
xnor4   pbl0 pbh1  y4   vddrow 0  ulvr_row_nor
xnor5   pbl1 pbh1  y5   vddrow 0  ulvr_row_nor
xnor6   pbl2 pbh1  y6   vddrow 0  ulvr_row_nor
xnor7   pbl3 pbh1  y7   vddrow 0  ulvr_row_nor
xnor8   pbl0 pbh2  y8   vddrow 0  ulvr_row_nor
xnor9   pbl1 pbh2  y9   vddrow 0  ulvr_row_nor
xnor10  pbl2 pbh2  y10  vddrow 0  ulvr_row_nor
xnor11  pbl3 pbh2  y11  vddrow 0  ulvr_row_nor
xnor12  pbl0 pbh3  y12  vddrow 0  ulvr_row_nor
xnor13  pbl1 pbh3  y13  vddrow 0  ulvr_row_nor
xnor14  pbl2 pbh3  y14  vddrow 0  ulvr_row_nor
xnor15  pbl3 pbh3  y15  vddrow 0  ulvr_row_nor

xwd0   y0   wl0   vddrow 0  ulvr_wl_driver
xwd1   y1   wl1   vddrow 0  ulvr_wl_driver
xwd2   y2   wl2   vddrow 0  ulvr_wl_driver
xwd3   y3   wl3   vddrow 0  ulvr_wl_driver
xwd4   y4   wl4   vddrow 0  ulvr_wl_driver
xwd5   y5   wl5   vddrow 0  ulvr_wl_driver
xwd6   y6   wl6   vddrow 0  ulvr_wl_driver
xwd7   y7   wl7   vddrow 0  ulvr_wl_driver
xwd8   y8   wl8   vddrow 0  ulvr_wl_driver
xwd9   y9   wl9   vddrow 0  ulvr_wl_driver
xwd10  y10  wl10  vddrow 0  ulvr_wl_driver
xwd11  y11  wl11  vddrow 0  ulvr_wl_driver
xwd12  y12  wl12  vddrow 0  ulvr_wl_driver
xwd13  y13  wl13  vddrow 0  ulvr_wl_driver
xwd14  y14  wl14  vddrow 0  ulvr_wl_driver
xwd15  y15  wl15  vddrow 0  ulvr_wl_driver

* ----------------------------------------------------------------------------
* Two columns
* ----------------------------------------------------------------------------
* Column 0 cells all hold 1 and column 1 cells all hold 0, so the access
* leakage of every cell lands on BL0 and BLB1.
xa0   bl0 blb0 wl0  vret vret 0  ulvr_cell
xa1   bl0 blb0 wl1  vret vret 0  ulvr_cell
xa2   bl0 blb0 wl2  vret vret 0  ulvr_cell
xa3   bl0 blb0 wl3  vret vret 0  ulvr_cell
xa4   bl0 blb0 wl4  vret vret 0  ulvr_cell
xa5   bl0 blb0 wl5  vret vret 0  ulvr_cell
xa6   bl0 blb0 wl6  vret vret 0  ulvr_cell
xa7   bl0 blb0 wl7  vret vret 0  ulvr_cell
xa8   bl0 blb0 wl8  vret vret 0  ulvr_cell
xa9   bl0 blb0 wl9  vret vret 0  ulvr_cell
xa10  bl0 blb0 wl10 vret vret 0  ulvr_cell
xa11  bl0 blb0 wl11 vret vret 0  ulvr_cell
xa12  bl0 blb0 wl12 vret vret 0  ulvr_cell
xa13  bl0 blb0 wl13 vret vret 0  ulvr_cell
xa14  bl0 blb0 wl14 vret vret 0  ulvr_cell
xa15  bl0 blb0 wl15 vret vret 0  ulvr_cell

xb0   bl1 blb1 wl0  vret vret 0  ulvr_cell
xb1   bl1 blb1 wl1  vret vret 0  ulvr_cell
xb2   bl1 blb1 wl2  vret vret 0  ulvr_cell
xb3   bl1 blb1 wl3  vret vret 0  ulvr_cell
xb4   bl1 blb1 wl4  vret vret 0  ulvr_cell
xb5   bl1 blb1 wl5  vret vret 0  ulvr_cell
xb6   bl1 blb1 wl6  vret vret 0  ulvr_cell
xb7   bl1 blb1 wl7  vret vret 0  ulvr_cell
xb8   bl1 blb1 wl8  vret vret 0  ulvr_cell
xb9   bl1 blb1 wl9  vret vret 0  ulvr_cell
xb10  bl1 blb1 wl10 vret vret 0  ulvr_cell
xb11  bl1 blb1 wl11 vret vret 0  ulvr_cell
xb12  bl1 blb1 wl12 vret vret 0  ulvr_cell
xb13  bl1 blb1 wl13 vret vret 0  ulvr_cell
xb14  bl1 blb1 wl14 vret vret 0  ulvr_cell
xb15  bl1 blb1 wl15 vret vret 0  ulvr_cell

xpre0  preb park  bl0 blb0  vddpre 0  ulvr_precharge
xpre1  preb park  bl1 blb1  vddpre 0  ulvr_precharge
xwr0   d0 wren    bl0 blb0  vddwr  0  ulvr_write_driver
xwr1   d1 wren    bl1 blb1  vddwr  0  ulvr_write_driver
xsa0   sae bl0 blb0  q0     vddsa  0  ulvr_sense_amp
xsa1   sae bl1 blb1  q1     vddsa  0  ulvr_sense_amp

cbl0   bl0   0  20f
cblb0  blb0  0  20f
cbl1   bl1   0  20f
cblb1  blb1  0  20f
cq0    q0    0  10f
cq1    q1    0  10f

.ic v(xa0.q)={vret}  v(xa0.qb)=0  v(xa1.q)={vret}  v(xa1.qb)=0
.ic v(xa2.q)={vret}  v(xa2.qb)=0  v(xa3.q)={vret}  v(xa3.qb)=0
.ic v(xa4.q)={vret}  v(xa4.qb)=0  v(xa5.q)={vret}  v(xa5.qb)=0
.ic v(xa6.q)={vret}  v(xa6.qb)=0  v(xa7.q)={vret}  v(xa7.qb)=0
.ic v(xa8.q)={vret}  v(xa8.qb)=0  v(xa9.q)={vret}  v(xa9.qb)=0
.ic v(xa10.q)={vret} v(xa10.qb)=0 v(xa11.q)={vret} v(xa11.qb)=0
.ic v(xa12.q)={vret} v(xa12.qb)=0 v(xa13.q)={vret} v(xa13.qb)=0
.ic v(xa14.q)={vret} v(xa14.qb)=0 v(xa15.q)={vret} v(xa15.qb)=0
.ic v(xb0.q)=0  v(xb0.qb)={vret}  v(xb1.q)=0  v(xb1.qb)={vret}
.ic v(xb2.q)=0  v(xb2.qb)={vret}  v(xb3.q)=0  v(xb3.qb)={vret}
.ic v(xb4.q)=0  v(xb4.qb)={vret}  v(xb5.q)=0  v(xb5.qb)={vret}
.ic v(xb6.q)=0  v(xb6.qb)={vret}  v(xb7.q)=0  v(xb7.qb)={vret}
.ic v(xb8.q)=0  v(xb8.qb)={vret}  v(xb9.q)=0  v(xb9.qb)={vret}
.ic v(xb10.q)=0 v(xb10.qb)={vret} v(xb11.q)=0 v(xb11.qb)={vret}
.ic v(xb12.q)=0 v(xb12.qb)={vret} v(xb13.q)=0 v(xb13.qb)={vret}
.ic v(xb14.q)=0 v(xb14.qb)={vret} v(xb15.q)=0 v(xb15.qb)={vret}

.save v(bl0) v(blb0) v(bl1) v(blb1) v(xa0.q) v(xb0.qb) v(wl0) v(wl10)
.save i(vddwr) i(vddpre) i(vddsa) i(vddrow)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Currents are averaged over the last half microsecond, when only leakage
* flows. Per-column figures divide the two columns.
.control
tran 1n 1u 0 10n
meas tran i_wr   avg i(vddwr)  from=500n to=1u
meas tran i_pre  avg i(vddpre) from=500n to=1u
meas tran i_sa   avg i(vddsa)  from=500n to=1u
meas tran i_row  avg i(vddrow) from=500n to=1u
meas tran bl0_max  max v(bl0)  from=500n to=1u
meas tran blb0_max max v(blb0) from=500n to=1u
meas tran bl1_max  max v(bl1)  from=500n to=1u
meas tran blb1_max max v(blb1) from=500n to=1u
meas tran wl0_max  max v(wl0)  from=500n to=1u
meas tran wl10_max max v(wl10) from=500n to=1u
meas tran cell0_v  find v(xa0.q)  at=1u
meas tran cell1_v  find v(xb0.qb) at=1u
let write_driver_na = -1e9 * i_wr / 2
let precharge_na    = -1e9 * i_pre / 2
let sense_amp_na    = -1e9 * i_sa / 2
let rows_na         = -1e9 * i_row
let bitline = bl0_max
if blb0_max gt bitline
  let bitline = blb0_max
end
if bl1_max gt bitline
  let bitline = bl1_max
end
if blb1_max gt bitline
  let bitline = blb1_max
end
let parked_bl_mv = 1000 * bitline
let parked_wl_mv = 1000 * wl0_max
if wl10_max gt wl0_max
  let parked_wl_mv = 1000 * wl10_max
end
print write_driver_na precharge_na sense_amp_na rows_na parked_bl_mv parked_wl_mv cell0_v cell1_v
.endc
