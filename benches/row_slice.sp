ULVR row slice driving one wordline of sixteen cells
* ============================================================================
* row_slice.sp   row select to wordline rise into an extracted row
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vret  vret  0  {vret}

* ----------------------------------------------------------------------------
* Predecoded lines
* ----------------------------------------------------------------------------
* Kit inverters stand in for the predecoder outputs. B is held low, and A
* falls at 1 ns, which selects the row. Each line also carries the other
* three slices that share it, left deselected.
vsa   sa  0  pwl(0 0 1n 0 1.15n {vdd})
vsb   sb  0  {vdd}
xia   sa  0 0 vdd vdd  a   sky130_fd_sc_hd__inv_1
xib   sb  0 0 vdd vdd  b   sky130_fd_sc_hd__inv_1

xdut  a  b    wl   vdd 0  ulvr_row_slice
xsa1  a  vdd  wla1 vdd 0  ulvr_row_slice
xsa2  a  vdd  wla2 vdd 0  ulvr_row_slice
xsa3  a  vdd  wla3 vdd 0  ulvr_row_slice
xsb1  vdd b   wlb1 vdd 0  ulvr_row_slice
xsb2  vdd b   wlb2 vdd 0  ulvr_row_slice
xsb3  vdd b   wlb3 vdd 0  ulvr_row_slice

* ----------------------------------------------------------------------------
* Row of sixteen cells
* ----------------------------------------------------------------------------
* Bitlines sit at the precharge level, as at the start of a read, and VVDD
* is at VDD.
xc0   vdd vdd  wl  vdd vret 0  ulvr_cell
xc1   vdd vdd  wl  vdd vret 0  ulvr_cell
xc2   vdd vdd  wl  vdd vret 0  ulvr_cell
xc3   vdd vdd  wl  vdd vret 0  ulvr_cell
xc4   vdd vdd  wl  vdd vret 0  ulvr_cell
xc5   vdd vdd  wl  vdd vret 0  ulvr_cell
xc6   vdd vdd  wl  vdd vret 0  ulvr_cell
xc7   vdd vdd  wl  vdd vret 0  ulvr_cell
xc8   vdd vdd  wl  vdd vret 0  ulvr_cell
xc9   vdd vdd  wl  vdd vret 0  ulvr_cell
xc10  vdd vdd  wl  vdd vret 0  ulvr_cell
xc11  vdd vdd  wl  vdd vret 0  ulvr_cell
xc12  vdd vdd  wl  vdd vret 0  ulvr_cell
xc13  vdd vdd  wl  vdd vret 0  ulvr_cell
xc14  vdd vdd  wl  vdd vret 0  ulvr_cell
xc15  vdd vdd  wl  vdd vret 0  ulvr_cell

* stored values alternate along the row
.ic v(xc0.q)=0       v(xc0.qb)={vdd}   v(xc1.q)={vdd}   v(xc1.qb)=0
.ic v(xc2.q)=0       v(xc2.qb)={vdd}   v(xc3.q)={vdd}   v(xc3.qb)=0
.ic v(xc4.q)=0       v(xc4.qb)={vdd}   v(xc5.q)={vdd}   v(xc5.qb)=0
.ic v(xc6.q)=0       v(xc6.qb)={vdd}   v(xc7.q)={vdd}   v(xc7.qb)=0
.ic v(xc8.q)=0       v(xc8.qb)={vdd}   v(xc9.q)={vdd}   v(xc9.qb)=0
.ic v(xc10.q)=0      v(xc10.qb)={vdd}  v(xc11.q)={vdd}  v(xc11.qb)=0
.ic v(xc12.q)=0      v(xc12.qb)={vdd}  v(xc13.q)={vdd}  v(xc13.qb)=0
.ic v(xc14.q)=0      v(xc14.qb)={vdd}  v(xc15.q)={vdd}  v(xc15.qb)=0

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(a) v(xdut.rs) v(wl)
tran 2p 3n

let half = vdd[0] / 2
let high = 0.9 * vdd[0]
let t_a  = -1
let t_rs = -1
let t_wl = -1
meas tran t_a  when v(a)=$&half fall=1
meas tran t_rs when v(xdut.rs)=$&half rise=1
meas tran t_wl when v(wl)=$&high rise=1

let missing = (t_a lt 0) + (t_rs lt 0) + (t_wl lt 0)
let wordline_rise_ns = -1
let nor_delay_ns     = -1
if missing = 0
  let wordline_rise_ns = 1e9 * (t_wl - t_rs)
  let nor_delay_ns     = 1e9 * (t_rs - t_a)
end
print wordline_rise_ns nor_delay_ns
.endc
.end
