* ============================================================================
* ulvr16x16.spice   top of the 16x16 ULVR retention SRAM macro
* ============================================================================

.subckt ulvr16x16 CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RET RSTN RDY VDDH VDDA VRET VSS

* mode control, always on
xsequencer CLK RSTN RET RDY PARK SLEEP VDDH VSS ulvr_sequencer

* input registers and timing on the periphery rail
xcontrol CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RDY PARK AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ PREB WLEN WREN SAE VDDP VSS ulvr_control

* drawn bank: core, row and column periphery, switch driver and the VDDP strap
xbank AR0 AR1 AR2 AR3 WLEN PREB PARK WREN SAE SLEEP
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDDH VDDP VDDA VRET VSS ulvr_bank

* ----------------------------------------------------------------------------
* Wires from the undrawn control and sequencer to the bank
* ----------------------------------------------------------------------------
* Estimated at 0.2 fF per um of metal2 or metal3, the figure that the
* extracted core gives its bitlines, over the length that the floorplan
* allows each line from its block to its pin on the bank.

* control lines, 40 um from the control block to the left end of the slices
cwire_preb   PREB   VSS  8f
cwire_park   PARK   VSS  8f
cwire_wren   WREN   VSS  8f
cwire_sae    SAE    VSS  8f

* sleep, 150 um from the sequencer up the right side to the switch driver
cwire_sleep  SLEEP  VSS  30f

* wordline enable and registered address, 40 um to the predecoders
cwire_wlen   WLEN   VSS  8f
cwire_ar0    AR0    VSS  8f
cwire_ar1    AR1    VSS  8f
cwire_ar2    AR2    VSS  8f
cwire_ar3    AR3    VSS  8f

* registered data bus, 20 um up from the control block and 7 um a column along
cwire_dr0    DR0    VSS  4f
cwire_dr1    DR1    VSS  5.4f
cwire_dr2    DR2    VSS  6.8f
cwire_dr3    DR3    VSS  8.2f
cwire_dr4    DR4    VSS  9.6f
cwire_dr5    DR5    VSS  11f
cwire_dr6    DR6    VSS  12.4f
cwire_dr7    DR7    VSS  13.8f
cwire_dr8    DR8    VSS  15.2f
cwire_dr9    DR9    VSS  16.6f
cwire_dr10   DR10   VSS  18f
cwire_dr11   DR11   VSS  19.4f
cwire_dr12   DR12   VSS  20.8f
cwire_dr13   DR13   VSS  22.2f
cwire_dr14   DR14   VSS  23.6f
cwire_dr15   DR15   VSS  25f

.ends ulvr16x16
