* ============================================================================
* sense_control.inc   kit-cell stand-in for the macro's read timing
* ============================================================================
* The same cells as the macro's access and timing control: an access
* register cleared after each falling edge and by SAE, the wordline enable,
* SAE and the precharge hold. A read closes its wordline once SAE has
* cleared the register, as in the macro. The chain from WLEN to wlen_late,
* and the address and data registers, stay in the benches. RSTN clears both registers before the first
* edge, because the operating point leaves them in no known state.

.subckt sense_control clk rd wr park rstn wlen_late preb wlen wren sae vdd vss

* clock and clear pulse
xck0       clk                                    vss vss vdd vdd  ck0           sky130_fd_sc_hd__buf_2
xclkdly1   ck0                                    vss vss vdd vdd  ck_d1         sky130_fd_sc_hd__clkdlybuf4s50_1
xclkdly2   ck_d1                                  vss vss vdd vdd  ck_d2         sky130_fd_sc_hd__clkdlybuf4s50_1
xclear     ck0 ck_d2                              vss vss vdd vdd  clear_clk_b   sky130_fd_sc_hd__or2b_1
xclearsae  sae clear_clk_b rstn                   vss vss vdd vdd  clear_b       sky130_fd_sc_hd__and3b_1

* access registers
xaccept    rd wr                                  vss vss vdd vdd  accept        sky130_fd_sc_hd__or2_1
xaccess    ck0 accept clear_b                     vss vss vdd vdd  access        sky130_fd_sc_hd__dfrtp_2
xwraccess  ck0 wr clear_b                         vss vss vdd vdd  write_access  sky130_fd_sc_hd__dfrtp_1

* enables
xparkinv   park                                   vss vss vdd vdd  park_b        sky130_fd_sc_hd__inv_2
xpreb      access ck0 park wlen_late              vss vss vdd vdd  preb          sky130_fd_sc_hd__a211o_4
xwlennand  access ck0 park_b                      vss vss vdd vdd  wlen_b        sky130_fd_sc_hd__nand3_2
xwlen      wlen_b                                 vss vss vdd vdd  wlen          sky130_fd_sc_hd__inv_4
xwrennand  write_access ck0 preb park_b           vss vss vdd vdd  wren_b        sky130_fd_sc_hd__nand4_1
xwren      wren_b                                 vss vss vdd vdd  wren          sky130_fd_sc_hd__inv_4

* sense enable
xsae       write_access ck0 wlen_late             vss vss vdd vdd  sae           sky130_fd_sc_hd__and3b_4

.ends sense_control
