* periphery_sense_amp.sp   sense amplifier resolution against bitline split
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Bitlines and SAE
* ----------------------------------------------------------------------------
* Six 20 ns cycles with BL - BLB of +120, -120, +30, -30, +10 and -10 mV.
* The low line ramps down over 1 ns, SAE rises 2.5 ns into each cycle and
* both lines return to VDD after SAE falls. Q must toggle every cycle.
.param low120 = {vdd-0.120}  low30 = {vdd-0.030}  low10 = {vdd-0.010}
vbl   bls   0  pwl(0 {vdd}
+  21n {vdd}  22n {low120}  32n {low120}  32.5n {vdd}
+  61n {vdd}  62n {low30}   72n {low30}   72.5n {vdd}
+ 101n {vdd} 102n {low10}  112n {low10}  112.5n {vdd})
vblb  blbs  0  pwl(0 {vdd}
+   1n {vdd}   2n {low120}  12n {low120}  12.5n {vdd}
+  41n {vdd}  42n {low30}   52n {low30}   52.5n {vdd}
+  81n {vdd}  82n {low10}   92n {low10}   92.5n {vdd})
vsae  saes  0  pulse(0 {vdd} 2.5n 150p 150p 7.35n 20n)

rbl   bls   bl   1k
rblb  blbs  blb  1k
rsae  saes  saei 1k
xbsae saei 0 0 vdd vdd  sae  sky130_fd_sc_hd__buf_4

* bitline estimate, and the SAE gates of the other 15 columns
cbl   bl    0  30f
cblb  blb   0  30f
csae  sae   0  80f

* ----------------------------------------------------------------------------
* Sense amplifier
* ----------------------------------------------------------------------------
xsa   sae  bl blb  q  vdd 0  ulvr_sense_amp
cq    q    0  10f

.ic v(xsa.ql)=0 v(xsa.qlb)={vdd}
.save v(vdd) v(sae) v(xsa.sn) v(xsa.rn) v(q)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Resolution runs from SAE to the falling latch node at half swing, the
* output delay from that node to Q. The step is held at 5 ps because a 50 ps
* step let the latch resolve the 10 and 30 mV splits the wrong way at ff_hot.
.control
tran 2p 120n 0 5p
let half = vdd[0] / 2
meas tran ts1 when v(sae)=$&half rise=1
meas tran ts2 when v(sae)=$&half rise=2
meas tran ts3 when v(sae)=$&half rise=3
meas tran ts4 when v(sae)=$&half rise=4
meas tran ts5 when v(sae)=$&half rise=5
meas tran ts6 when v(sae)=$&half rise=6
meas tran tl1 when v(xsa.sn)=$&half fall=1
meas tran tl2 when v(xsa.rn)=$&half fall=1
meas tran tl3 when v(xsa.sn)=$&half fall=2
meas tran tl4 when v(xsa.rn)=$&half fall=2
meas tran tl5 when v(xsa.sn)=$&half fall=3
meas tran tl6 when v(xsa.rn)=$&half fall=3
meas tran tq1 when v(q)=$&half rise=1
meas tran tq2 when v(q)=$&half fall=1
meas tran tq3 when v(q)=$&half rise=2
meas tran tq4 when v(q)=$&half fall=2
meas tran tq5 when v(q)=$&half rise=3
meas tran tq6 when v(q)=$&half fall=3
let resolve_120p_ps = 1e12 * (tl1 - ts1)
let resolve_120n_ps = 1e12 * (tl2 - ts2)
let resolve_30p_ps  = 1e12 * (tl3 - ts3)
let resolve_30n_ps  = 1e12 * (tl4 - ts4)
let resolve_10p_ps  = 1e12 * (tl5 - ts5)
let resolve_10n_ps  = 1e12 * (tl6 - ts6)
let output_120p_ps  = 1e12 * (tq1 - tl1)
let output_120n_ps  = 1e12 * (tq2 - tl2)
let sae_to_q_120_ps = 1e12 * (tq2 - ts2)
if tq1 - ts1 gt tq2 - ts2
  let sae_to_q_120_ps = 1e12 * (tq1 - ts1)
end
print resolve_120p_ps resolve_120n_ps resolve_30p_ps resolve_30n_ps resolve_10p_ps resolve_10n_ps
print output_120p_ps output_120n_ps sae_to_q_120_ps
.endc
