* ============================================================================
* ulvr_control.spice   input registers and access timing
* ============================================================================

.subckt ulvr_control CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RDY PARK AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ PREB WLEN WREN SAE VDD VSS

* ----------------------------------------------------------------------------
* Gated clock buffers
* ----------------------------------------------------------------------------
* The access registers and enables get a lightly loaded buffer of their own,
* so that WLEN leaves as early as the address registers allow. Both clocks
* stop from PARK to WAKE, so a clock left running in retention reaches only
* the sequencer.

xclkreg    CLK park_b                             VSS VSS VDD VDD  clk_reg       sky130_fd_sc_hd__dlclkp_4
xclkctl    CLK park_b                             VSS VSS VDD VDD  clk_ctl       sky130_fd_sc_hd__dlclkp_2

* Wire estimates until the block is drawn, at 0.2 fF per um: the register
* clock spans the 24 address and data flops (150 um), the control clock its
* eight cells (40 um).
cwire_clk_reg  clk_reg  VSS  30f
cwire_clk_ctl  clk_ctl  VSS  8f

* ----------------------------------------------------------------------------
* Address and data registers
* ----------------------------------------------------------------------------
* Cleared from PARK to WAKE, so the decoder and write drivers retain in one
* state whatever the pins do.

xareg0     clk_reg A0 park_b                      VSS VSS VDD VDD  AR0           sky130_fd_sc_hd__dfrtp_2
xareg1     clk_reg A1 park_b                      VSS VSS VDD VDD  AR1           sky130_fd_sc_hd__dfrtp_2
xareg2     clk_reg A2 park_b                      VSS VSS VDD VDD  AR2           sky130_fd_sc_hd__dfrtp_2
xareg3     clk_reg A3 park_b                      VSS VSS VDD VDD  AR3           sky130_fd_sc_hd__dfrtp_2

xdreg0     clk_reg D0 park_b                      VSS VSS VDD VDD  DR0           sky130_fd_sc_hd__dfrtp_1
xdreg1     clk_reg D1 park_b                      VSS VSS VDD VDD  DR1           sky130_fd_sc_hd__dfrtp_1
xdreg2     clk_reg D2 park_b                      VSS VSS VDD VDD  DR2           sky130_fd_sc_hd__dfrtp_1
xdreg3     clk_reg D3 park_b                      VSS VSS VDD VDD  DR3           sky130_fd_sc_hd__dfrtp_1
xdreg4     clk_reg D4 park_b                      VSS VSS VDD VDD  DR4           sky130_fd_sc_hd__dfrtp_1
xdreg5     clk_reg D5 park_b                      VSS VSS VDD VDD  DR5           sky130_fd_sc_hd__dfrtp_1
xdreg6     clk_reg D6 park_b                      VSS VSS VDD VDD  DR6           sky130_fd_sc_hd__dfrtp_1
xdreg7     clk_reg D7 park_b                      VSS VSS VDD VDD  DR7           sky130_fd_sc_hd__dfrtp_1
xdreg8     clk_reg D8 park_b                      VSS VSS VDD VDD  DR8           sky130_fd_sc_hd__dfrtp_1
xdreg9     clk_reg D9 park_b                      VSS VSS VDD VDD  DR9           sky130_fd_sc_hd__dfrtp_1
xdreg10    clk_reg D10 park_b                     VSS VSS VDD VDD  DR10          sky130_fd_sc_hd__dfrtp_1
xdreg11    clk_reg D11 park_b                     VSS VSS VDD VDD  DR11          sky130_fd_sc_hd__dfrtp_1
xdreg12    clk_reg D12 park_b                     VSS VSS VDD VDD  DR12          sky130_fd_sc_hd__dfrtp_1
xdreg13    clk_reg D13 park_b                     VSS VSS VDD VDD  DR13          sky130_fd_sc_hd__dfrtp_1
xdreg14    clk_reg D14 park_b                     VSS VSS VDD VDD  DR14          sky130_fd_sc_hd__dfrtp_1
xdreg15    clk_reg D15 park_b                     VSS VSS VDD VDD  DR15          sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Access registers
* ----------------------------------------------------------------------------
* Both are cleared by a pulse after each falling edge of CLK, and a read
* clears them as soon as SAE rises. Back-to-back accesses then start every
* cycle from a rising edge of access, launched with the new address, and
* never from a stale one at the clock edge. clk_d2 sets the clear pulse to
* about 1.2 ns at ss and 0.6 ns at ff, well above the minimum reset pulse of
* the flip-flop.

xaccept    EN RDY                                 VSS VSS VDD VDD  accept        sky130_fd_sc_hd__and2_1
xwrite     EN WE RDY                              VSS VSS VDD VDD  write         sky130_fd_sc_hd__and3_1
xaccess    clk_ctl accept clear_b                 VSS VSS VDD VDD  access        sky130_fd_sc_hd__dfrtp_2
xwraccess  clk_ctl write clear_b                  VSS VSS VDD VDD  write_access  sky130_fd_sc_hd__dfrtp_1

xclear     clk_ctl clk_d2                         VSS VSS VDD VDD  clear_clk_b   sky130_fd_sc_hd__or2b_1
xclearsae  SAE clear_clk_b                        VSS VSS VDD VDD  clear_b       sky130_fd_sc_hd__and2b_1
xclkdly1   clk_ctl                                VSS VSS VDD VDD  clk_d1        sky130_fd_sc_hd__clkdlybuf4s50_1
xclkdly2   clk_d1                                 VSS VSS VDD VDD  clk_d2        sky130_fd_sc_hd__clkdlybuf4s50_1

* ----------------------------------------------------------------------------
* Precharge, wordline and write enables
* ----------------------------------------------------------------------------
* WREN waits for PREB, so the write drivers never fight the precharge. WLEN
* does not: PREB turns off in one gate while the enable still has the
* decoder, the row NOR and the wordline driver to pass.

xparkinv   PARK                                   VSS VSS VDD VDD  park_b        sky130_fd_sc_hd__inv_2
xpreb      access clk_ctl PARK wlen_late          VSS VSS VDD VDD  PREB          sky130_fd_sc_hd__a211o_4

xwlennand  access clk_ctl park_b                  VSS VSS VDD VDD  wlen_b        sky130_fd_sc_hd__nand3_2
xwlen      wlen_b                                 VSS VSS VDD VDD  WLEN          sky130_fd_sc_hd__inv_4
xwrennand  write_access clk_ctl PREB park_b       VSS VSS VDD VDD  wren_b        sky130_fd_sc_hd__nand4_1
xwren      wren_b                                 VSS VSS VDD VDD  WREN          sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Sense enable and precharge hold
* ----------------------------------------------------------------------------
* SAE follows WLEN through a clkdlybuf4s25 and a buf_1, which covers the
* decoder and wordline driver and leaves the bitlines a few hundred ps to
* split. Starting the chain at WLEN rather than CLK makes it follow any extra
* load on WLEN. SAE clears the access register, so a read closes its
* wordline about 1.6 ns after the sense at ss_cold, 0 C. SAE itself stays
* high until the delayed WLEN falls, which gives the
* latch that long to resolve, and the same delayed WLEN holds the precharge
* off until the wordline is low.

xwlendly1  WLEN                                   VSS VSS VDD VDD  wlen_mid      sky130_fd_sc_hd__clkdlybuf4s25_1
xwlendly2  wlen_mid                               VSS VSS VDD VDD  wlen_late     sky130_fd_sc_hd__buf_1

xsae       write_access clk_ctl wlen_late         VSS VSS VDD VDD  SAE           sky130_fd_sc_hd__and3b_4

.ends ulvr_control
