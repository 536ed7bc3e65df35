* periphery_write.sp   write time of one column
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vvdd  vvdd  0  {vdd}
vret  vret  0  {vret}

* ----------------------------------------------------------------------------
* Clock, data and timing
* ----------------------------------------------------------------------------
* Two write cycles into row 0: a 0 at 2 ns, then a 1 at 22 ns. D moves
* 150 ps after each rising edge, as a register output would.
vclk  clks  0  pulse(0 {vdd} 2n 150p 150p 9.85n 20n)
vd    ds    0  pwl(0 0 22.15n 0 22.3n {vdd})
rclk  clks  clk  1k
rd    ds    di   1k

xbd   di   0 0 vdd vdd  d     sky130_fd_sc_hd__buf_2
xck0  clk  0 0 vdd vdd  ck0   sky130_fd_sc_hd__buf_2
xdw   ck0  0 0 vdd vdd  ckw   sky130_fd_sc_hd__clkdlybuf4s25_1
xwlen ckw  0 0 vdd vdd  wlen  sky130_fd_sc_hd__buf_2
xwren wlen vdd 0 0 vdd vdd  wren  sky130_fd_sc_hd__and2_4
xdp   wlen 0 0 vdd vdd  ckp   sky130_fd_sc_hd__clkdlybuf4s50_1
xpreb ck0 ckp 0 0 vdd vdd  preb  sky130_fd_sc_hd__or2_2

* gates of the other 15 columns
cwren  wren  0  130f
cpreb  preb  0  70f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
* Row 0 is driven by its wordline driver. The other rows are held low by
* theirs, with the input tied low.
xwd0   wlen wl0   vdd 0  ulvr_wl_driver
xwd1   0    wl1   vdd 0  ulvr_wl_driver
xwd2   0    wl2   vdd 0  ulvr_wl_driver
xwd3   0    wl3   vdd 0  ulvr_wl_driver
xwd4   0    wl4   vdd 0  ulvr_wl_driver
xwd5   0    wl5   vdd 0  ulvr_wl_driver
xwd6   0    wl6   vdd 0  ulvr_wl_driver
xwd7   0    wl7   vdd 0  ulvr_wl_driver
xwd8   0    wl8   vdd 0  ulvr_wl_driver
xwd9   0    wl9   vdd 0  ulvr_wl_driver
xwd10  0    wl10  vdd 0  ulvr_wl_driver
xwd11  0    wl11  vdd 0  ulvr_wl_driver
xwd12  0    wl12  vdd 0  ulvr_wl_driver
xwd13  0    wl13  vdd 0  ulvr_wl_driver
xwd14  0    wl14  vdd 0  ulvr_wl_driver
xwd15  0    wl15  vdd 0  ulvr_wl_driver

xc0   bl blb  wl0   vvdd vret 0  ulvr_cell
xc1   bl blb  wl1   vvdd vret 0  ulvr_cell
xc2   bl blb  wl2   vvdd vret 0  ulvr_cell
xc3   bl blb  wl3   vvdd vret 0  ulvr_cell
xc4   bl blb  wl4   vvdd vret 0  ulvr_cell
xc5   bl blb  wl5   vvdd vret 0  ulvr_cell
xc6   bl blb  wl6   vvdd vret 0  ulvr_cell
xc7   bl blb  wl7   vvdd vret 0  ulvr_cell
xc8   bl blb  wl8   vvdd vret 0  ulvr_cell
xc9   bl blb  wl9   vvdd vret 0  ulvr_cell
xc10  bl blb  wl10  vvdd vret 0  ulvr_cell
xc11  bl blb  wl11  vvdd vret 0  ulvr_cell
xc12  bl blb  wl12  vvdd vret 0  ulvr_cell
xc13  bl blb  wl13  vvdd vret 0  ulvr_cell
xc14  bl blb  wl14  vvdd vret 0  ulvr_cell
xc15  bl blb  wl15  vvdd vret 0  ulvr_cell

xpre  preb 0     bl blb  vdd 0  ulvr_precharge
xwrd  d    wren  bl blb  vdd 0  ulvr_write_driver
xsa   0    bl blb  q     vdd 0  ulvr_sense_amp

cbl   bl    0  20f
cblb  blb   0  20f
cq    q     0  10f
cwl0  wl0   0  15f

* the target starts at 1, the rest of the column at 0
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0  v(xc1.qb)={vdd}
.ic v(xc2.q)=0  v(xc2.qb)={vdd}
.ic v(xc3.q)=0  v(xc3.qb)={vdd}
.ic v(xc4.q)=0  v(xc4.qb)={vdd}
.ic v(xc5.q)=0  v(xc5.qb)={vdd}
.ic v(xc6.q)=0  v(xc6.qb)={vdd}
.ic v(xc7.q)=0  v(xc7.qb)={vdd}
.ic v(xc8.q)=0  v(xc8.qb)={vdd}
.ic v(xc9.q)=0  v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

.save v(vdd) v(wl0) v(wren) v(xc0.q) v(xc0.qb) v(xc1.q)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The write time runs from the later of WL and WREN at half swing to the
* crossing of the cell nodes.
.control
tran 5p 34n 0 10p
let half = vdd[0] / 2
let flip = v(xc0.q) - v(xc0.qb)
meas tran t_wl0   when v(wl0)=$&half  rise=1
meas tran t_wren0 when v(wren)=$&half rise=1
meas tran t_flip0 when flip=0 fall=1
meas tran t_wl1   when v(wl0)=$&half  rise=2
meas tran t_wren1 when v(wren)=$&half rise=2
meas tran t_flip1 when flip=0 rise=1
meas tran q0_v    find v(xc0.q) at=11n
meas tran q1_v    find v(xc0.q) at=31n
meas tran other_v find v(xc1.q) at=31n
let start0 = t_wl0
if t_wren0 gt start0
  let start0 = t_wren0
end
let start1 = t_wl1
if t_wren1 gt start1
  let start1 = t_wren1
end
let write0_ps = 1e12 * (t_flip0 - start0)
let write1_ps = 1e12 * (t_flip1 - start1)
let wren_lag_ps = 1e12 * (t_wren0 - t_wl0)
let write_errors = (q0_v gt 0.1 * vdd[0]) + (q1_v lt 0.9 * vdd[0]) + (other_v gt 0.1 * vdd[0])
print write0_ps write1_ps wren_lag_ps write_errors
.endc
