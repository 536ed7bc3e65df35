ULVR cell leakage in retention with the pFET wells on VDDH
* ============================================================================
* well_leakage.sp   rail and well current of the VDDH-well cell
* ============================================================================

.param vleak = 0.42
.param thold = 20m
.csparam t_mid  = {thold/2}
.csparam t_late = {3*thold/4}
.csparam t_end  = {thold}
.option gmin=1e-15 method=gear

* ----------------------------------------------------------------------------
* Supplies and parked lines
* ----------------------------------------------------------------------------
* Same bias as cell_leakage.sp. The well source vwell sits inside the cell
* (ulvr_cell_well_vddh.spice), so its current is read by its flattened name.
vrail  rail  0  {vleak}
vvddh  vddh  0  {vdd}

xcell  bl  blb  wl  rail rail 0  ulvr_cell

rwl    wl   0  1k
xnbl   bl   vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbb   blb  vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Retention state, Q high
* ----------------------------------------------------------------------------
.ic v(xcell.q)={vleak} v(xcell.qb)=0 v(xcell.nl)={vleak} v(xcell.nr)=0

.save i(vrail) i(v.xcell.vwell) v(xcell.q) v(xcell.qb)
.control
tran 10u $&t_end 0 50u

meas tran rail_late avg i(vrail)         from=$&t_late to=$&t_end
meas tran well_mid  avg i(v.xcell.vwell) from=$&t_mid  to=$&t_late
meas tran well_late avg i(v.xcell.vwell) from=$&t_late to=$&t_end
meas tran q_end     find v(xcell.q)      at=$&t_end
meas tran qb_end    find v(xcell.qb)     at=$&t_end

let rail_na          = -1e9 * rail_late
let well_na          = -1e9 * well_late
let well_settle_pct  = 100 * abs(well_late - well_mid) / abs(well_late)
let cell_total_na    = rail_na + well_na
let array_well_na    = 256 * well_na
let array_total_na   = 256 * cell_total_na
let hold_split_mv    = 1000 * (q_end - qb_end)
print rail_na well_na well_settle_pct cell_total_na array_well_na array_total_na hold_split_mv
.endc
.end
