ULVR16X16 timing control and sequencer testbench
* ============================================================================
* control.sp   access timing and retention entry and wake
* ============================================================================

.include ../spice/ulvr_control.spice
.include ../build/spice/ulvr_sequencer.spice

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
* CLK rises at time zero so that its first falling edge clears the access
* registers before edge 1 at 20 ns. Edge k rises at 20k ns.

vdd      vdd      0 {vdd}
vclk     s_clk    0 pulse(0 {vdd} 0 150p 150p 9.85n 20n)
vrstn    s_rstn   0 pwl(0 0 15n 0 15.15n {vdd})

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Each input changes 1 ns after an edge and is sampled at the next one.
*   e2 write, e3 and e4 back-to-back reads, e6 write sampled with RET high,
*   e7, e8 and e12 requests while RDY is low, RET sampled low at e11,
*   e13 first read after wake

ven      s_en     0 pwl(0 0 21n 0 21.15n {vdd} 81n {vdd} 81.15n 0 101n 0 101.15n {vdd} 161n {vdd} 161.15n 0 221n 0 221.15n {vdd} 261n {vdd} 261.15n 0)
vwe      s_we     0 pwl(0 0 21n 0 21.15n {vdd} 41n {vdd} 41.15n 0 101n 0 101.15n {vdd} 121n {vdd} 121.15n 0)
va0      s_a0     0 pwl(0 0 21n 0 21.15n {vdd} 61n {vdd} 61.15n 0 101n 0 101.15n {vdd} 121n {vdd} 121.15n 0 241n 0 241.15n {vdd} 261n {vdd} 261.15n 0)
va1      s_a1     0 pwl(0 0 61n 0 61.15n {vdd} 81n {vdd} 81.15n 0 101n 0 101.15n {vdd} 121n {vdd} 121.15n 0)
va2      s_a2     0 pwl(0 0 21n 0 21.15n {vdd} 61n {vdd} 61.15n 0 241n 0 241.15n {vdd} 261n {vdd} 261.15n 0)
va3      s_a3     0 pwl(0 0 61n 0 61.15n {vdd} 81n {vdd} 81.15n 0)
vdeven   s_deven  0 pwl(0 0 21n 0 21.15n {vdd} 101n {vdd} 101.15n 0)
vdodd    s_dodd   0 pwl(0 0 101n 0 101.15n {vdd})
vret     s_ret    0 pwl(0 0 101n 0 101.15n {vdd} 201n {vdd} 201.15n 0)

* ----------------------------------------------------------------------------
* Source impedance
* ----------------------------------------------------------------------------

rclk     s_clk    clk     1k
rrstn    s_rstn   rstn    1k
rret     s_ret    ret     1k
ren      s_en     en      1k
rwe      s_we     we      1k
ra0      s_a0     a0      1k
ra1      s_a1     a1      1k
ra2      s_a2     a2      1k
ra3      s_a3     a3      1k
rd0      s_deven  d0      1k
rd1      s_dodd   d1      1k
rd2      s_deven  d2      1k
rd3      s_dodd   d3      1k
rd4      s_deven  d4      1k
rd5      s_dodd   d5      1k
rd6      s_deven  d6      1k
rd7      s_dodd   d7      1k
rd8      s_deven  d8      1k
rd9      s_dodd   d9      1k
rd10     s_deven  d10     1k
rd11     s_dodd   d11     1k
rd12     s_deven  d12     1k
rd13     s_dodd   d13     1k
rd14     s_deven  d14     1k
rd15     s_dodd   d15     1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xseq     clk rstn ret rdy park sleep vdd 0 ulvr_sequencer

xctl     clk en we a0 a1 a2 a3
+        d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+        rdy park ar0 ar1 ar2 ar3
+        dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+        preb wlen wren sae vdd 0 ulvr_control

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
* PREB 16 precharge columns, WLEN the low predecoder, WREN 16 write drivers,
* SAE 16 sense-amplifier tails, PARK 32 park devices, AR predecoder inputs,
* DR one write driver each, SLEEP the switch driver, RDY the macro pin.

cpreb    preb     0 40f
cwlen    wlen     0 10f
cwren    wren     0 40f
csae     sae      0 60f
cpark    park     0 20f
csleep   sleep    0 5f
crdy     rdy      0 10f
car0     ar0      0 10f
car1     ar1      0 10f
car2     ar2      0 10f
car3     ar3      0 10f
cdr0     dr0      0 5f
cdr1     dr1      0 5f
cdr2     dr2      0 5f
cdr3     dr3      0 5f
cdr4     dr4      0 5f
cdr5     dr5      0 5f
cdr6     dr6      0 5f
cdr7     dr7      0 5f
cdr8     dr8      0 5f
cdr9     dr9      0 5f
cdr10    dr10     0 5f
cdr11    dr11     0 5f
cdr12    dr12     0 5f
cdr13    dr13     0 5f
cdr14    dr14     0 5f
cdr15    dr15     0 5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(clk) v(xctl.access) v(preb) v(wlen) v(wren) v(sae) v(ar0) v(rdy) v(park) v(sleep)
.tran 10p 300n 0 50p

* edge times
.meas tran t_e2       when v(clk)={vdd/2}   rise=1 td=39n
.meas tran t_e2_fall  when v(clk)={vdd/2}   fall=1 td=45n
.meas tran t_e3       when v(clk)={vdd/2}   rise=1 td=59n
.meas tran t_e3_fall  when v(clk)={vdd/2}   fall=1 td=65n
.meas tran t_e4       when v(clk)={vdd/2}   rise=1 td=79n
.meas tran t_e6       when v(clk)={vdd/2}   rise=1 td=119n
.meas tran t_e11      when v(clk)={vdd/2}   rise=1 td=219n
.meas tran t_e13      when v(clk)={vdd/2}   rise=1 td=259n

* write at e2
.meas tran t_ar0      when v(ar0)={vdd/2}   rise=1 td=39n
.meas tran t_preb_off when v(preb)={vdd/2}  rise=1 td=39n
.meas tran t_wlen     when v(wlen)={vdd/2}  rise=1 td=39n
.meas tran t_wren     when v(wren)={vdd/2}  rise=1 td=39n
.meas tran t_wlen_off when v(wlen)={vdd/2}  fall=1 td=45n
.meas tran t_wren_off when v(wren)={vdd/2}  fall=1 td=45n
.meas tran t_preb_on  when v(preb)={vdd/2}  fall=1 td=45n

* reads at e3 and e4
.meas tran t_sae      when v(sae)={vdd/2}   rise=1 td=59n
.meas tran t_sae_off  when v(sae)={vdd/2}   fall=1 td=65n
.meas tran t_preb_on3 when v(preb)={vdd/2}  fall=1 td=65n
.meas tran t_wlen4    when v(wlen)={vdd/2}  rise=1 td=79n
.meas tran t_sae4     when v(sae)={vdd/2}   rise=1 td=79n
.meas tran t_preb_off4 when v(preb)={vdd/2} rise=1 td=79n
.meas tran wren_read_max  max v(wren) from=59n to=99n
.meas tran access_b2b_min min v(xctl.access) from=72n to=79n
.meas tran preb_idle_max  max v(preb) from=95n to=119n

* entry from e6
.meas tran t_wlen6    when v(wlen)={vdd/2}  rise=1 td=119n
.meas tran t_rdy_fall when v(rdy)={vdd/2}   fall=1 td=119n
.meas tran t_park     when v(park)={vdd/2}  rise=1 td=119n
.meas tran t_sleep    when v(sleep)={vdd/2} rise=1 td=119n
.meas tran wlen_parked_max max v(wlen) from=139n to=259n
.meas tran wren_parked_max max v(wren) from=139n to=259n
.meas tran sae_parked_max  max v(sae)  from=139n to=259n
.meas tran preb_parked_min min v(preb) from=142n to=239n

* wake from e11
.meas tran t_sleep_off when v(sleep)={vdd/2} fall=1 td=219n
.meas tran t_park_off  when v(park)={vdd/2}  fall=1 td=219n
.meas tran t_rdy_rise  when v(rdy)={vdd/2}   rise=1 td=219n
.meas tran t_sae13     when v(sae)={vdd/2}   rise=1 td=259n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran ar_delay_ns           param='(t_ar0 - t_e2) * 1e9'
.meas tran preb_off_ns           param='(t_preb_off - t_e2) * 1e9'
.meas tran wlen_delay_ns         param='(t_wlen - t_e2) * 1e9'
.meas tran wlen_after_preb_ns    param='(t_wlen - t_preb_off) * 1e9'
.meas tran wren_delay_ns         param='(t_wren - t_e2) * 1e9'
.meas tran wlen_off_ns           param='(t_wlen_off - t_e2_fall) * 1e9'
.meas tran wren_off_ns           param='(t_wren_off - t_e2_fall) * 1e9'
.meas tran wlen_preb_gap_ns      param='(t_preb_on - t_wlen_off) * 1e9'
.meas tran sae_delay_ns          param='(t_sae - t_e3) * 1e9'
.meas tran sae_off_ns            param='(t_sae_off - t_e3_fall) * 1e9'
.meas tran precharge_ns          param='(t_preb_off4 - t_preb_on3) * 1e9'
.meas tran wlen_delay_b2b_ns     param='(t_wlen4 - t_e4) * 1e9'
.meas tran sae_delay_b2b_ns      param='(t_sae4 - t_e4) * 1e9'
.meas tran wren_on_read_v        param='wren_read_max'
.meas tran access_cleared_v      param='access_b2b_min'
.meas tran preb_idle_max_v       param='preb_idle_max'
.meas tran wlen_drain_ns         param='(t_wlen6 - t_e6) * 1e9'
.meas tran rdy_fall_ns           param='(t_rdy_fall - t_e6) * 1e9'
.meas tran park_rise_ns          param='(t_park - t_e6) * 1e9'
.meas tran sleep_rise_ns         param='(t_sleep - t_e6) * 1e9'
.meas tran enable_parked_max_v   param='max(wlen_parked_max, max(wren_parked_max, sae_parked_max))'
.meas tran preb_parked_min_v     param='preb_parked_min'
.meas tran sleep_fall_ns         param='(t_sleep_off - t_e11) * 1e9'
.meas tran park_fall_ns          param='(t_park_off - t_e11) * 1e9'
.meas tran rdy_rise_ns           param='(t_rdy_rise - t_e11) * 1e9'
.meas tran first_read_sae_ns     param='(t_sae13 - t_e11) * 1e9'

.end
