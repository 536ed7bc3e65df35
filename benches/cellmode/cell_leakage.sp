ULVR cell leakage and hold in retention
* ============================================================================
* cell_leakage.sp   retention leakage and hold of one cell
* ============================================================================

.param vleak = 0.42
.param vlow  = 0.38
.param thold = 20m
.csparam t_mid  = {thold/2}
.csparam t_late = {3*thold/4}
.csparam t_end  = {thold}
.option gmin=1e-15 method=gear

* ----------------------------------------------------------------------------
* Supplies and parked lines
* ----------------------------------------------------------------------------
* The cell rail and the feedback gates share one retention rail, as they do
* once the retention switch has settled.
vrail  rail  0  {vleak}
vlow   low   0  {vlow}
vvddh  vddh  0  {vdd}

xcell  bl  blb  wl  rail rail 0  ulvr_cell
xlow   bll blbl wl  low  low  0  ulvr_cell

rwl    wl   0  1k
xnbl   bl   vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbb   blb  vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbll  bll  vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbbl  blbl vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Retention state, Q high
* ----------------------------------------------------------------------------
.ic v(xcell.q)={vleak} v(xcell.qb)=0 v(xcell.nl)={vleak} v(xcell.nr)=0
.ic v(xlow.q)={vlow}   v(xlow.qb)=0  v(xlow.nl)={vlow}   v(xlow.nr)=0

.save i(vrail) v(xcell.q) v(xcell.qb) v(xlow.q) v(xlow.qb)
.control
tran 10u $&t_end 0 50u

* Two successive quarter-hold averages, the last of which is the figure
meas tran rail_mid  avg i(vrail) from=$&t_mid  to=$&t_late
meas tran rail_late avg i(vrail) from=$&t_late to=$&t_end
meas tran q_end     find v(xcell.q)  at=$&t_end
meas tran qb_end    find v(xcell.qb) at=$&t_end
meas tran low_q     find v(xlow.q)   at=$&t_end
meas tran low_qb    find v(xlow.qb)  at=$&t_end

let cell_na       = -1e9 * rail_late
let cell_prev_na  = -1e9 * rail_mid
let settle_pct    = 100 * abs(rail_late - rail_mid) / abs(rail_late)
let array_na      = 256 * cell_na
let hold_split_mv = 1000 * (q_end - qb_end)
let low_split_mv  = 1000 * (low_q - low_qb)
print cell_na cell_prev_na settle_pct array_na hold_split_mv low_split_mv
.endc
.end
