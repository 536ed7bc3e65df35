* Cell subset for the def_spice tests. Port lists follow the kit for the
* sky130_fd_sc_hd cells, and toy_mux2 has a deliberately scrambled order.

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
R0 D Q 1k
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO 1k
R1 HI VPWR 1k
.ends

.subckt toy_mux2 X S VGND A1
+ VPWR A0 VNB VPB
R0 A0 X 1k
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
