* ============================================================================
* ulvr_cell_schmitt.spice   ULVR cell with Schmitt feedback nFETs
* ============================================================================

* The landed cell plus an nfet_01v8 0.42/0.15 in each half from VVDD to the
* PD1-PD2 node with its gate on the output, as in the classic Schmitt trigger.
* It departs from the specification's pFET feedback with a fixed gate and is
* kept to show that the transfer-curve bench finds hysteresis where it exists.

.subckt ulvr_cell bl blb wl vvdd vret vss

* left half
xmaxl  bl  wl   q    vss  sky130_fd_pr__nfet_01v8     l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpul  q   qb   vvdd vvdd sky130_fd_pr__pfet_01v8     l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpd1l q   qb   nl   vss  sky130_fd_pr__nfet_01v8     l=0.3  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmpd2l nl  qb   vss  vss  sky130_fd_pr__nfet_01v8     l=0.5  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmfbl  nl  vret q    vvdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0  ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xmsl   vvdd q    nl   vss  sky130_fd_pr__nfet_01v8     l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* right half
xmaxr  blb wl   qb   vss  sky130_fd_pr__nfet_01v8     l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpur  qb  q    vvdd vvdd sky130_fd_pr__pfet_01v8     l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpd1r qb  q    nr   vss  sky130_fd_pr__nfet_01v8     l=0.3  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmpd2r nr  q    vss  vss  sky130_fd_pr__nfet_01v8     l=0.5  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmfbr  nr  vret qb   vvdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0  ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmsr   vvdd qb   nr   vss  sky130_fd_pr__nfet_01v8     l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
.ends
