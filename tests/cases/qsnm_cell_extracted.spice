* ULVR cell in the form of a capacitance-only extraction, for the loop-opening tests
* Ports come in another order, nets carry an instance prefix and devices are renumbered.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt ulvr_cell VSS VVDD VRET WL BLB BL
X0 xc_Q xc_QB VVDD VVDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.25
X1 xc_Q xc_QB xc_NL VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.3
X2 xc_NL xc_QB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.5
X3 xc_NL VRET xc_Q VVDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X4 BL WL xc_Q VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.25
X5 xc_QB xc_Q VVDD VVDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.25
X6 xc_QB xc_Q xc_NR VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.3
X7 xc_NR xc_Q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.5
X8 xc_NR VRET xc_QB VVDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X9 BLB WL xc_QB VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.25
C0 xc_Q VSS 0.41f
C1 xc_QB VSS 0.43f
C2 xc_Q xc_QB 0.12f
C3 WL VSS 0.35f
.ends
