ULVR dual-mode inverter transfer curves
* ============================================================================
* cell_vtc.sp   transfer curves of one ULVR half cell
* ============================================================================

* Half cell with the device sizes of xschem/ulvr_cell.sch, access device off
* on a parked bitline
.subckt ulvr_half in out vvdd vret vss
xax  vss vss out vss  sky130_fd_pr__nfet_01v8     l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu  out in  vvdd vvdd sky130_fd_pr__pfet_01v8    l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1 out in  nl  vss  sky130_fd_pr__nfet_01v8     l=0.30 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2 nl  in  vss vss  sky130_fd_pr__nfet_01v8     l=0.50 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb  nl  vret out vvdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0  ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends

.param vhold = 0.38
.param tramp = 1000
.csparam ret_half = {vhold/2}
.csparam act_half = {vdd/2}
.csparam t_stop = {2*tramp}
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Retention, cell rail and feedback gate on 0.38 V
* ----------------------------------------------------------------------------
vhold  hold  0  {vhold}
vsr    inr_s 0  pwl(0 0 {tramp} {vhold} {2*tramp} 0)
rinr   inr_s inr 1k
xret   inr outr hold hold 0 ulvr_half
xretl  outr loadr hold hold 0 ulvr_half

* ----------------------------------------------------------------------------
* Active, cell rail on VDDH and feedback gate on the retention rail
* ----------------------------------------------------------------------------
vvdd   vvdd  0  {vdd}
vret   vret  0  {vret}
vsa    ina_s 0  pwl(0 0 {tramp} {vdd} {2*tramp} 0)
rina   ina_s ina 1k
xact   ina outa vvdd vret 0 ulvr_half
xactl  outa loada vvdd vret 0 ulvr_half

* Both inputs ramp over 1000 s so that the retention half, which moves on
* picoamperes at the cold corners, stays quasi-static
.save v(inr) v(outr) v(xret.nl) v(ina) v(outa) v(xact.nl)
.control
tran 0.5 $&t_stop 0 0.5
meas tran ret_up   find v(inr) when v(outr)=$&ret_half fall=1
meas tran ret_down find v(inr) when v(outr)=$&ret_half rise=1
meas tran ret_node find v(xret.nl) at=10
meas tran act_up   find v(ina) when v(outa)=$&act_half fall=1
meas tran act_down find v(ina) when v(outa)=$&act_half rise=1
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
