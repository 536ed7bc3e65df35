* ============================================================================
* toy.spice   gate netlist in kit port order
* ============================================================================
* from tests/cases/gate_spice_small.json by scripts/gate_spice.py

.subckt toy CLK RST_N SEL Q Y VDD VSS
x1 Q VSS VSS VDD VDD next_0 sky130_fd_sc_hd__inv_1
x2 CLK next_0 RST_N VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1
x3 Y SEL VSS n8 VDD Q VSS VDD toy_mux2
x4 VSS VSS VDD VDD n8 open_4_lo sky130_fd_sc_hd__conb_1
.ends toy
