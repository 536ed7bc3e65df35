* ============================================================================
* ulvr_bank.spice   drawn core with its row and column periphery
* ============================================================================

.subckt ulvr_bank AR0 AR1 AR2 AR3 WLEN PREB PARK WREN SAE SLEEP DR0 DR1 DR2
+ DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 Q0 Q1 Q2 Q3 Q4 Q5
+ Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDH VDDP VDDA VRET VSS

* power switches and their driver, always on
xswitch SLEEP HDRG RETON VDDH VSS ulvr_switch_driver

* periphery rail, one metal3 strap from VDDH
rvddp VDDH VDDP sky130_fd_pr__res_generic_m3 w=1.3 l=2.0

* core
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0
+ BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14
+ BLB15 HDRG RETON VDDA VRET VVDD VSS ulvr_core

* predecoders
xpredecode_low  AR0 AR1 WLEN PL0 PL1 PL2 PL3 VDDP VSS ulvr_predecoder
xpredecode_high AR2 AR3 VDDP PH0 PH1 PH2 PH3 VDDP VSS ulvr_predecoder

* row slices
xrow0   PL0 PH0 WL0  VDDP VSS ulvr_row_slice
xrow1   PL1 PH0 WL1  VDDP VSS ulvr_row_slice
xrow2   PL2 PH0 WL2  VDDP VSS ulvr_row_slice
xrow3   PL3 PH0 WL3  VDDP VSS ulvr_row_slice
xrow4   PL0 PH1 WL4  VDDP VSS ulvr_row_slice
xrow5   PL1 PH1 WL5  VDDP VSS ulvr_row_slice
xrow6   PL2 PH1 WL6  VDDP VSS ulvr_row_slice
xrow7   PL3 PH1 WL7  VDDP VSS ulvr_row_slice
xrow8   PL0 PH2 WL8  VDDP VSS ulvr_row_slice
xrow9   PL1 PH2 WL9  VDDP VSS ulvr_row_slice
xrow10  PL2 PH2 WL10 VDDP VSS ulvr_row_slice
xrow11  PL3 PH2 WL11 VDDP VSS ulvr_row_slice
xrow12  PL0 PH3 WL12 VDDP VSS ulvr_row_slice
xrow13  PL1 PH3 WL13 VDDP VSS ulvr_row_slice
xrow14  PL2 PH3 WL14 VDDP VSS ulvr_row_slice
xrow15  PL3 PH3 WL15 VDDP VSS ulvr_row_slice

* column slices
xcolumn0  PREB PARK WREN SAE DR0  Q0  BL0  BLB0  VDDP VSS ulvr_column_slice
xcolumn1  PREB PARK WREN SAE DR1  Q1  BL1  BLB1  VDDP VSS ulvr_column_slice
xcolumn2  PREB PARK WREN SAE DR2  Q2  BL2  BLB2  VDDP VSS ulvr_column_slice
xcolumn3  PREB PARK WREN SAE DR3  Q3  BL3  BLB3  VDDP VSS ulvr_column_slice
xcolumn4  PREB PARK WREN SAE DR4  Q4  BL4  BLB4  VDDP VSS ulvr_column_slice
xcolumn5  PREB PARK WREN SAE DR5  Q5  BL5  BLB5  VDDP VSS ulvr_column_slice
xcolumn6  PREB PARK WREN SAE DR6  Q6  BL6  BLB6  VDDP VSS ulvr_column_slice
xcolumn7  PREB PARK WREN SAE DR7  Q7  BL7  BLB7  VDDP VSS ulvr_column_slice
xcolumn8  PREB PARK WREN SAE DR8  Q8  BL8  BLB8  VDDP VSS ulvr_column_slice
xcolumn9  PREB PARK WREN SAE DR9  Q9  BL9  BLB9  VDDP VSS ulvr_column_slice
xcolumn10 PREB PARK WREN SAE DR10 Q10 BL10 BLB10 VDDP VSS ulvr_column_slice
xcolumn11 PREB PARK WREN SAE DR11 Q11 BL11 BLB11 VDDP VSS ulvr_column_slice
xcolumn12 PREB PARK WREN SAE DR12 Q12 BL12 BLB12 VDDP VSS ulvr_column_slice
xcolumn13 PREB PARK WREN SAE DR13 Q13 BL13 BLB13 VDDP VSS ulvr_column_slice
xcolumn14 PREB PARK WREN SAE DR14 Q14 BL14 BLB14 VDDP VSS ulvr_column_slice
xcolumn15 PREB PARK WREN SAE DR15 Q15 BL15 BLB15 VDDP VSS ulvr_column_slice

.ends ulvr_bank
