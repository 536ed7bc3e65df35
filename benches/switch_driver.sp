ULVR power switch driver with header, retention switch and VVDD load
* ============================================================================
* switch_driver.sp   retention entry and wake of the power switches
* ============================================================================

.param  cret_f = 1n
.csparam vdd_cs  = {vdd}
.csparam cret_cs = {cret_f}

* supplies, VRET fed through 10 ohm with 1 nF of decoupling
vddh    vddh   0  {vdd}
vdda    vdda   0  {vdd}
vretsrc vret_s 0  {vret}
rret    vret_s vret 10
cret    vret   0  {cret_f}

* SLEEP from a kit inverter on a supply of its own, so that VDDH carries only
* the driver. Entry at 10 ns, wake at 210 ns.
vin     vin    0  {vdd}
vsl  sl_in 0 pwl(0 {vdd} 10n {vdd} 10.15n 0 210n 0 210.15n {vdd})
xinv sl_in 0 0 vin vin sleep sky130_fd_sc_hd__inv_2

xdrv sleep hdrg reton vddh 0 ulvr_switch_driver
xhdr hdrg vdda vvdd ulvr_header
xret reton vret vvdd 0 ulvr_retsw

* 3 pF of VVDD from the kit MIM capacitor in place of the array
xcvv vvdd 0 sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7 MF=1

.ic v(vvdd)={vdd}
.save v(sleep) v(hdrg) v(reton) v(vvdd) v(vret) v(xdrv.detb) v(xdrv.retoff)
+ i(vdda) i(vddh) i(vretsrc)
.control
tran 5p 310n
let ihdr  = -i(vdda)
let iddh  = -i(vddh)
let v_off = vdd_cs - 0.2
let v_mid = 0.5*vdd_cs
let v_10  = 0.1*vdd_cs
let v_90  = 0.9*vdd_cs
let v_95  = 0.95*vdd_cs

* The crossings below find nothing when a switch never moves. Each starts at
* -1, and a figure built on it is printed only once it has been found.
let t_hdrg_off      = -1
let t_reton_on      = -1
let hdrg_at_reton   = -1
let hdrg_at_detect  = -1
let t_reton_off     = -1
let t_hdrg_on       = -1
let reton_at_hdrg   = -1
let reton_at_detect = -1
let hdrg_fall       = -1
let t_vvdd_up       = -1

* ----------------------------------------------------------------------------
* Entry
* ----------------------------------------------------------------------------

* header gate within 0.2 V of VDDA before RETON starts to rise
meas tran t_hdrg_off when v(hdrg)=$&v_off rise=1
meas tran t_reton_on when v(reton)=$&v_10 rise=1
meas tran hdrg_at_reton find v(hdrg) when v(reton)=$&v_10 rise=1
meas tran hdrg_at_detect find v(hdrg) when v(xdrv.detb)=$&v_mid fall=1

* retention, where the VDDA current bounds what the header sends into VRET
meas tran ihdr_ret max ihdr from=15n to=210n
meas tran vret_peak max v(vret) from=10n to=210n
meas tran vvdd_ret find v(vvdd) at=205n
meas tran iddh_ret avg iddh from=150n to=205n

* ----------------------------------------------------------------------------
* Wake
* ----------------------------------------------------------------------------

* RETON below the switch threshold before the header gate leaves VDDA
meas tran t_reton_off when v(reton)=$&v_10 fall=1
meas tran t_hdrg_on when v(hdrg)=$&v_off fall=1
meas tran reton_at_hdrg find v(reton) when v(hdrg)=$&v_off fall=1
meas tran reton_at_detect find v(reton) when v(xdrv.retoff)=$&v_mid rise=1
meas tran hdrg_fall trig v(hdrg) val=$&v_90 fall=1 targ v(hdrg) val=$&v_10 fall=1

* Charge into the rail node through the switch: the source current plus what
* the decoupling capacitor kept.
meas tran q_source integ i(vretsrc) from=210n to=310n
meas tran vret_wake find v(vret) at=210n
meas tran vret_end find v(vret) at=310n
meas tran iret_peak max i(vretsrc) from=210n to=310n

meas tran inrush max ihdr from=210n to=310n
meas tran vvdd_cycle find v(vvdd) at=230.15n
meas tran t_vvdd_up when v(vvdd)=$&v_95 rise=1

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let vdda_to_vret_ua     = 1e6*ihdr_ret
let vret_peak_mv        = 1000*vret_peak
let vvdd_ret_mv         = 1000*vvdd_ret
let vddh_retention_na   = 1e9*iddh_ret
print vdda_to_vret_ua vret_peak_mv vvdd_ret_mv vddh_retention_na

let wake_vret_charge_pc = 1e12*(q_source + cret_cs*(vret_end - vret_wake))
let vret_wake_peak_ua   = 1e6*iret_peak
let vvdd_cycle_pct      = 100*vvdd_cycle/vdd_cs
let inrush_ma           = 1000*inrush
print wake_vret_charge_pc vret_wake_peak_ua vvdd_cycle_pct inrush_ma

if hdrg_at_reton > -1
  let hdrg_gap_mv = 1000*(vdd_cs - hdrg_at_reton)
  print hdrg_gap_mv
end
if t_hdrg_off > 0 & t_reton_on > 0
  let entry_dead_ns = 1e9*(t_reton_on - t_hdrg_off)
  print entry_dead_ns
end
if hdrg_at_detect > 0
  let hdrg_detect_gap_mv = 1000*(vdd_cs - hdrg_at_detect)
  print hdrg_detect_gap_mv
end
if t_hdrg_on > 0 & t_reton_off > 0
  let wake_dead_ns = 1e9*(t_hdrg_on - t_reton_off)
  let reton_at_hdrg_mv = 1000*reton_at_hdrg
  print wake_dead_ns reton_at_hdrg_mv
end
if reton_at_detect > -1
  let reton_detect_mv = 1000*reton_at_detect
  print reton_detect_mv
end
if hdrg_fall > 0
  let hdrg_ramp_ns = 1e9*hdrg_fall
  print hdrg_ramp_ns
end
if t_vvdd_up > 0
  let vvdd_wake_ns = 1e9*(t_vvdd_up - 210.15e-9)
  print vvdd_wake_ns
end
.endc
.end
