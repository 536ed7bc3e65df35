* ============================================================================
* ulvr_cell_well_vddh.spice   ULVR cell with pFET n-wells on VDDH
* ============================================================================

* Sizes as in xschem/ulvr_cell.sch, but the pull-up and feedback pFET bodies
* sit on VDDH instead of VVDD, as in the 45 nm design. The port list has no
* VDDH, so the well is fed by a source inside the cell at the corner's {vdd}
* against VSS. A .global net would be lost in ulvr.qsnm, which copies only the
* subcircuit into its deck, and the wells would float there. The source's
* current is the VDDH well current and is not part of the cell's rail current.
* The n-well to substrate diode is not in this netlist.

.subckt ulvr_cell bl blb wl vvdd vret vss

* well supply
vwell  well vss  {vdd}

* left half
xmaxl  bl  wl   q    vss  sky130_fd_pr__nfet_01v8     l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpul  q   qb   vvdd well sky130_fd_pr__pfet_01v8     l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpd1l q   qb   nl   vss  sky130_fd_pr__nfet_01v8     l=0.3  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmpd2l nl  qb   vss  vss  sky130_fd_pr__nfet_01v8     l=0.5  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmfbl  nl  vret q    well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0  ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* right half
xmaxr  blb wl   qb   vss  sky130_fd_pr__nfet_01v8     l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpur  qb  q    vvdd well sky130_fd_pr__pfet_01v8     l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmpd1r qb  q    nr   vss  sky130_fd_pr__nfet_01v8     l=0.3  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmpd2r nr  q    vss  vss  sky130_fd_pr__nfet_01v8     l=0.5  w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmfbr  nr  vret qb   well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0  ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends ulvr_cell
