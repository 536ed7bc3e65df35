* ============================================================================
* ulvr16x16.spice   top of the 16x16 ULVR retention SRAM macro
* ============================================================================
* The two standard-cell blocks are the routed netlists of the stock flow,
* written by scripts/def_spice.py into build/spice.

.subckt ulvr16x16 CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RET RSTN RDY VDDH VDDA VRET VSS

* sequencer, input registers and accept logic, always on
xaon A0 A1 A2 A3 ACCESS AR0 AR1 AR2 AR3 CLEAR_B CLK
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ EN PARK RDY RET RSTN SLEEP WE WRITE_ACCESS VDDH VSS ulvr_aon

* access timing on the periphery rail
xtiming ACCESS CLEAR_B CLK PARK PREB SAE WLEN WREN WRITE_ACCESS VDDP VSS ulvr_timing

* drawn bank: core, row and column periphery, switch driver and the VDDP strap
xbank AR0 AR1 AR2 AR3 WLEN PREB PARK WREN SAE SLEEP
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDDH VDDP VDDA VRET VSS ulvr_bank

.ends ulvr16x16
