* ============================================================================
* core_retention.inc   drawn core held in retention by its drivers
* ============================================================================

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* The deck that includes this file supplies the nodes vdda, vret and vddh_src.

* header gate held at VDDA, retention switch gate at VDDH, by their drivers
rhdrg   vdda      hdrg   1k
rreton  vddh_src  reton  1k

* wordlines held low and bitlines parked low
rwl0   wl0   0  1k
rwl1   wl1   0  1k
rwl2   wl2   0  1k
rwl3   wl3   0  1k
rwl4   wl4   0  1k
rwl5   wl5   0  1k
rwl6   wl6   0  1k
rwl7   wl7   0  1k
rwl8   wl8   0  1k
rwl9   wl9   0  1k
rwl10  wl10  0  1k
rwl11  wl11  0  1k
rwl12  wl12  0  1k
rwl13  wl13  0  1k
rwl14  wl14  0  1k
rwl15  wl15  0  1k
rbl0   bl0   0  1k
rblb0  blb0  0  1k
rbl1   bl1   0  1k
rblb1  blb1  0  1k
rbl2   bl2   0  1k
rblb2  blb2  0  1k
rbl3   bl3   0  1k
rblb3  blb3  0  1k
rbl4   bl4   0  1k
rblb4  blb4  0  1k
rbl5   bl5   0  1k
rblb5  blb5  0  1k
rbl6   bl6   0  1k
rblb6  blb6  0  1k
rbl7   bl7   0  1k
rblb7  blb7  0  1k
rbl8   bl8   0  1k
rblb8  blb8  0  1k
rbl9   bl9   0  1k
rblb9  blb9  0  1k
rbl10  bl10  0  1k
rblb10 blb10 0  1k
rbl11  bl11  0  1k
rblb11 blb11 0  1k
rbl12  bl12  0  1k
rblb12 blb12 0  1k
rbl13  bl13  0  1k
rblb13 blb13 0  1k
rbl14  bl14  0  1k
rblb14 blb14 0  1k
rbl15  bl15  0  1k
rblb15 blb15 0  1k

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ hdrg reton vdda vret vvdd 0 ulvr_core
