* ============================================================================
* ulvr_cell_gate_out.spice   ULVR cell, feedback gate on own output
* ============================================================================

* Sizes as in xschem/ulvr_cell.sch. Each feedback gate sits on the output of
* its own half. It reaches that output through a 1 ohm wire, so the QSNM
* bench, which moves every gate on Q and QB onto its noise sources, leaves
* the feedback inside each half untouched.

.subckt ulvr_cell bl blb wl vvdd vret vss

* left half
xmaxl  bl  wl   q    vss  sky130_fd_pr__nfet_01v8     l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpul  q   qb   vvdd vvdd sky130_fd_pr__pfet_01v8     l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpd1l q   qb   nl   vss  sky130_fd_pr__nfet_01v8     l=0.3  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmpd2l nl  qb   vss  vss  sky130_fd_pr__nfet_01v8     l=0.5  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmfbl  nl  fbl  q    vvdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0  ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* right half
xmaxr  blb wl   qb   vss  sky130_fd_pr__nfet_01v8     l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpur  qb  q    vvdd vvdd sky130_fd_pr__pfet_01v8     l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpd1r qb  q    nr   vss  sky130_fd_pr__nfet_01v8     l=0.3  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmpd2r nr  q    vss  vss  sky130_fd_pr__nfet_01v8     l=0.5  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmfbr  nr  fbr  qb   vvdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0  ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* feedback gate wires
rfbl   q   fbl  1
rfbr   qb  fbr  1
.ends
