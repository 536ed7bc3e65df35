ULVR dual-mode inverter transfer curves
* ============================================================================
* cell_vtc.sp   transfer curves of the ULVR half cell
* ============================================================================

.param vhold = 0.38
.param tramp = 1000
.csparam ret_half = {vhold/2}
.csparam act_half = {vdd/2}
.csparam t_stop = {2*tramp}
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Retention, cell rail and feedback gate on 0.38 V
* ----------------------------------------------------------------------------
* QB of a whole cell is forced and Q is read, so the curve belongs to the cell
* netlist in use, with the access devices off on parked bitlines. The source
* is 10 ohm because the right half fights it near the trip, and with a larger
* resistance the latch loop closes and folds the curve.
vhold  hold  0  {vhold}
vsr    inr_s 0  pwl(0 0 {tramp} {vhold} {2*tramp} 0)
rinr   inr_s xret.qb 10
xret   blr blbr wlr hold hold 0 ulvr_cell
rblr   blr  0 1k
rblbr  blbr 0 1k
rwlr   wlr  0 1k

* ----------------------------------------------------------------------------
* Active, cell rail on VDDH and feedback gate on the retention rail
* ----------------------------------------------------------------------------
vvdd   vvdd  0  {vdd}
vret   vret  0  {vret}
vsa    ina_s 0  pwl(0 0 {tramp} {vdd} {2*tramp} 0)
rina   ina_s xact.qb 10
xact   bla blba wla vvdd vret 0 ulvr_cell
rbla   bla  0 1k
rblba  blba 0 1k
rwla   wla  0 1k

.save v(xret.qb) v(xret.q) v(xret.nl) v(xact.qb) v(xact.q) v(xact.nl)
.control
tran 0.5 $&t_stop 0 0.5
meas tran ret_up   find v(xret.qb) when v(xret.q)=$&ret_half fall=1
meas tran ret_down find v(xret.qb) when v(xret.q)=$&ret_half rise=1
meas tran ret_node find v(xret.nl) at=10
meas tran act_up   find v(xact.qb) when v(xact.q)=$&act_half fall=1
meas tran act_down find v(xact.qb) when v(xact.q)=$&act_half rise=1
meas tran act_node find v(xact.nl) at=10
let trip_ret_up_mv   = 1000*ret_up
let trip_ret_down_mv = 1000*ret_down
let hysteresis_ret_mv = 1000*(ret_up - ret_down)
let node_ret_mv      = 1000*ret_node
let trip_act_up_mv   = 1000*act_up
let trip_act_down_mv = 1000*act_down
let hysteresis_act_mv = 1000*(act_up - act_down)
let node_act_mv      = 1000*act_node
print trip_ret_up_mv trip_ret_down_mv hysteresis_ret_mv node_ret_mv
print trip_act_up_mv trip_act_down_mv hysteresis_act_mv node_act_mv
.endc
.end
