ULVR cell butterfly curves in retention and in read
* ============================================================================
* butterfly.sp   half-cell transfer curves for the butterfly plots
* ============================================================================

.param vhold = 0.38
.param vread = 1.62
.option gmin=1e-15

* One node of each cell is forced from the common sweep (0 to 1) and the
* other node is read, so each cell gives one half-cell transfer curve with
* its access devices loaded as in the mode. Cells a force QB and read Q,
* cells b force Q and read QB.
vsweep sweep 0 0

* ----------------------------------------------------------------------------
* Retention, cell rail and feedback gates on 0.38 V, bitlines parked
* ----------------------------------------------------------------------------
vhold  hold  0  {vhold}
vvddh  vddh  0  {vdd}

xra    blra  blbra  wlr  hold hold 0  ulvr_cell
xrb    blrb  blbrb  wlr  hold hold 0  ulvr_cell
bra    xra.qb 0  v = {vhold} * v(sweep)
brb    xrb.q  0  v = {vhold} * v(sweep)

rwlr   wlr   0  1k
xnra   blra  vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrab  blbra vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrb   blrb  vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrbb  blbrb vddh 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Read, cell rail on 1.62 V, wordline on, bitlines held by the precharge
* ----------------------------------------------------------------------------
vread  rdd   0  {vread}
vretr  retr  0  {vret}

xda    blda  blbda  wld  rdd retr 0  ulvr_cell
xdb    bldb  blbdb  wld  rdd retr 0  ulvr_cell
bda    xda.qb 0  v = {vread} * v(sweep)
bdb    xdb.q  0  v = {vread} * v(sweep)

rwld   wld   rdd  1k
xpda   blda  0 rdd rdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdab  blbda 0 rdd rdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb   bldb  0 rdd rdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbb  blbdb 0 rdd rdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
option gmin=1e-15
dc vsweep 0 1 0.002
let ret_qb_in   = v(xra.qb)
let ret_q_out   = v(xra.q)
let ret_q_in    = v(xrb.q)
let ret_qb_out  = v(xrb.qb)
let read_qb_in  = v(xda.qb)
let read_q_out  = v(xda.q)
let read_q_in   = v(xdb.q)
let read_qb_out = v(xdb.qb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata butterfly.txt ret_qb_in ret_q_out ret_q_in ret_qb_out read_qb_in read_q_out read_q_in read_qb_out
let points = length(ret_q_out)
print points
.endc
.end
