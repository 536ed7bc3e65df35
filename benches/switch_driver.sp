ULVR power switch driver with header, retention switch and VVDD load
* ============================================================================
* switch_driver.sp   retention entry and wake of the power switches
* ============================================================================

.csparam vdd_cs = {vdd}

* supplies, VRET fed through 10 ohm with 1 nF of decoupling
vddh    vddh   0  {vdd}
vdda    vdda   0  {vdd}
vretsrc vret_s 0  {vret}
rret    vret_s vret 10
cret    vret   0  1n

* SLEEP from a kit inverter, entry at 10 ns and wake at 60 ns
vsl  sl_in 0 pwl(0 {vdd} 10n {vdd} 10.15n 0 60n 0 60.15n {vdd})
xinv sl_in 0 0 vddh vddh sleep sky130_fd_sc_hd__inv_2

xdrv sleep hdrg reton vddh 0 ulvr_switch_driver
xhdr hdrg vdda vvdd ulvr_header
xret reton vret vvdd 0 ulvr_retsw

* 3 pF of VVDD from the kit MIM capacitor in place of the array
xcvv vvdd 0 sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7 MF=1

.ic v(vvdd)={vdd}
.save v(sleep) v(hdrg) v(reton) v(vvdd) v(vret) i(vdda)
.control
tran 5p 110n
let ihdr = -i(vdda)
let v_off  = vdd_cs - 0.2
let v_10   = 0.1*vdd_cs
let v_90   = 0.9*vdd_cs
let v_95   = 0.95*vdd_cs

* header gate ramp at wake, 90 to 10 %
meas tran hdrg_fall trig v(hdrg) val=$&v_90 fall=1 targ v(hdrg) val=$&v_10 fall=1

* entry, header gate within 0.2 V of VDDH before RETON starts to rise
meas tran t_hdrg_off when v(hdrg)=$&v_off rise=1
meas tran t_reton_on when v(reton)=$&v_10 rise=1
meas tran hdrg_at_reton find v(hdrg) when v(reton)=$&v_10 rise=1

* wake, RETON down before the header gate leaves VDDH
meas tran t_reton_off when v(reton)=$&v_10 fall=1
meas tran t_hdrg_on when v(hdrg)=$&v_off fall=1

* VDDA current while the retention switch is on bounds the VDDA-to-VRET current
meas tran ihdr_overlap max ihdr from=$&t_reton_on to=$&t_reton_off
meas tran vret_peak max v(vret) from=10n to=60n
meas tran vvdd_ret find v(vvdd) at=55n
meas tran inrush max ihdr from=60n to=110n
meas tran t_vvdd_up when v(vvdd)=$&v_95 rise=1

let hdrg_ramp_ns      = 1e9*hdrg_fall
let entry_dead_ns     = 1e9*(t_reton_on - t_hdrg_off)
let hdrg_gap_mv       = 1000*(vdd_cs - hdrg_at_reton)
let wake_dead_ns      = 1e9*(t_hdrg_on - t_reton_off)
let vdda_to_vret_ua   = 1e6*ihdr_overlap
let vret_peak_mv      = 1000*vret_peak
let vvdd_ret_mv       = 1000*vvdd_ret
let inrush_ma         = 1000*inrush
let vvdd_wake_ns      = 1e9*(t_vvdd_up - 60.15e-9)
print hdrg_ramp_ns entry_dead_ns hdrg_gap_mv wake_dead_ns
print vdda_to_vret_ua vret_peak_mv vvdd_ret_mv inrush_ma vvdd_wake_ns
.endc
.end
