* ============================================================================
* ulvr16x16.spice   top of the 16x16 ULVR retention SRAM macro
* ============================================================================

.subckt ulvr16x16 CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ RET RSTN RDY VDDH VDDA VRET VSS

* mode control, always on
xsequencer CLK RSTN RET RDY PARK SLEEP VDDH VSS ulvr_sequencer
xswitch SLEEP HDRG RETON VDDH VSS ulvr_switch_driver

* periphery rail
* The periphery stays powered in retention on a net of its own, joined to
* VDDH by a short met1 strap. Its leakage is held down by hvt pFETs.
rvddp VDDH VDDP sky130_fd_pr__res_generic_m1 w=4 l=20

* core, drawn and extracted
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ HDRG RETON VDDA VRET VVDD VSS ulvr_core

* input registers and timing
xcontrol CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RDY PARK AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ PREB WLEN WREN SAE VDDP VSS ulvr_control

* row decoder
xpredecode_low AR0 AR1 WLEN PL0 PL1 PL2 PL3 VDDP VSS ulvr_predecoder
xpredecode_high AR2 AR3 VDDP PH0 PH1 PH2 PH3 VDDP VSS ulvr_predecoder
xrow0  PL0 PH0 RS0  VDDP VSS ulvr_row_nor
xrow1  PL1 PH0 RS1  VDDP VSS ulvr_row_nor
xrow2  PL2 PH0 RS2  VDDP VSS ulvr_row_nor
xrow3  PL3 PH0 RS3  VDDP VSS ulvr_row_nor
xrow4  PL0 PH1 RS4  VDDP VSS ulvr_row_nor
xrow5  PL1 PH1 RS5  VDDP VSS ulvr_row_nor
xrow6  PL2 PH1 RS6  VDDP VSS ulvr_row_nor
xrow7  PL3 PH1 RS7  VDDP VSS ulvr_row_nor
xrow8  PL0 PH2 RS8  VDDP VSS ulvr_row_nor
xrow9  PL1 PH2 RS9  VDDP VSS ulvr_row_nor
xrow10 PL2 PH2 RS10 VDDP VSS ulvr_row_nor
xrow11 PL3 PH2 RS11 VDDP VSS ulvr_row_nor
xrow12 PL0 PH3 RS12 VDDP VSS ulvr_row_nor
xrow13 PL1 PH3 RS13 VDDP VSS ulvr_row_nor
xrow14 PL2 PH3 RS14 VDDP VSS ulvr_row_nor
xrow15 PL3 PH3 RS15 VDDP VSS ulvr_row_nor

* wordline drivers
xdriver0  RS0  WL0  VDDP VSS ulvr_wl_driver
xdriver1  RS1  WL1  VDDP VSS ulvr_wl_driver
xdriver2  RS2  WL2  VDDP VSS ulvr_wl_driver
xdriver3  RS3  WL3  VDDP VSS ulvr_wl_driver
xdriver4  RS4  WL4  VDDP VSS ulvr_wl_driver
xdriver5  RS5  WL5  VDDP VSS ulvr_wl_driver
xdriver6  RS6  WL6  VDDP VSS ulvr_wl_driver
xdriver7  RS7  WL7  VDDP VSS ulvr_wl_driver
xdriver8  RS8  WL8  VDDP VSS ulvr_wl_driver
xdriver9  RS9  WL9  VDDP VSS ulvr_wl_driver
xdriver10 RS10 WL10 VDDP VSS ulvr_wl_driver
xdriver11 RS11 WL11 VDDP VSS ulvr_wl_driver
xdriver12 RS12 WL12 VDDP VSS ulvr_wl_driver
xdriver13 RS13 WL13 VDDP VSS ulvr_wl_driver
xdriver14 RS14 WL14 VDDP VSS ulvr_wl_driver
xdriver15 RS15 WL15 VDDP VSS ulvr_wl_driver

* precharge and park
xprecharge0  PREB PARK BL0  BLB0  VDDP VSS ulvr_precharge
xprecharge1  PREB PARK BL1  BLB1  VDDP VSS ulvr_precharge
xprecharge2  PREB PARK BL2  BLB2  VDDP VSS ulvr_precharge
xprecharge3  PREB PARK BL3  BLB3  VDDP VSS ulvr_precharge
xprecharge4  PREB PARK BL4  BLB4  VDDP VSS ulvr_precharge
xprecharge5  PREB PARK BL5  BLB5  VDDP VSS ulvr_precharge
xprecharge6  PREB PARK BL6  BLB6  VDDP VSS ulvr_precharge
xprecharge7  PREB PARK BL7  BLB7  VDDP VSS ulvr_precharge
xprecharge8  PREB PARK BL8  BLB8  VDDP VSS ulvr_precharge
xprecharge9  PREB PARK BL9  BLB9  VDDP VSS ulvr_precharge
xprecharge10 PREB PARK BL10 BLB10 VDDP VSS ulvr_precharge
xprecharge11 PREB PARK BL11 BLB11 VDDP VSS ulvr_precharge
xprecharge12 PREB PARK BL12 BLB12 VDDP VSS ulvr_precharge
xprecharge13 PREB PARK BL13 BLB13 VDDP VSS ulvr_precharge
xprecharge14 PREB PARK BL14 BLB14 VDDP VSS ulvr_precharge
xprecharge15 PREB PARK BL15 BLB15 VDDP VSS ulvr_precharge

* write drivers
xwrite0  DR0  WREN BL0  BLB0  VDDP VSS ulvr_write_driver
xwrite1  DR1  WREN BL1  BLB1  VDDP VSS ulvr_write_driver
xwrite2  DR2  WREN BL2  BLB2  VDDP VSS ulvr_write_driver
xwrite3  DR3  WREN BL3  BLB3  VDDP VSS ulvr_write_driver
xwrite4  DR4  WREN BL4  BLB4  VDDP VSS ulvr_write_driver
xwrite5  DR5  WREN BL5  BLB5  VDDP VSS ulvr_write_driver
xwrite6  DR6  WREN BL6  BLB6  VDDP VSS ulvr_write_driver
xwrite7  DR7  WREN BL7  BLB7  VDDP VSS ulvr_write_driver
xwrite8  DR8  WREN BL8  BLB8  VDDP VSS ulvr_write_driver
xwrite9  DR9  WREN BL9  BLB9  VDDP VSS ulvr_write_driver
xwrite10 DR10 WREN BL10 BLB10 VDDP VSS ulvr_write_driver
xwrite11 DR11 WREN BL11 BLB11 VDDP VSS ulvr_write_driver
xwrite12 DR12 WREN BL12 BLB12 VDDP VSS ulvr_write_driver
xwrite13 DR13 WREN BL13 BLB13 VDDP VSS ulvr_write_driver
xwrite14 DR14 WREN BL14 BLB14 VDDP VSS ulvr_write_driver
xwrite15 DR15 WREN BL15 BLB15 VDDP VSS ulvr_write_driver

* sense amplifiers
xsense0  SAE BL0  BLB0  Q0  VDDP VSS ulvr_sense_amp
xsense1  SAE BL1  BLB1  Q1  VDDP VSS ulvr_sense_amp
xsense2  SAE BL2  BLB2  Q2  VDDP VSS ulvr_sense_amp
xsense3  SAE BL3  BLB3  Q3  VDDP VSS ulvr_sense_amp
xsense4  SAE BL4  BLB4  Q4  VDDP VSS ulvr_sense_amp
xsense5  SAE BL5  BLB5  Q5  VDDP VSS ulvr_sense_amp
xsense6  SAE BL6  BLB6  Q6  VDDP VSS ulvr_sense_amp
xsense7  SAE BL7  BLB7  Q7  VDDP VSS ulvr_sense_amp
xsense8  SAE BL8  BLB8  Q8  VDDP VSS ulvr_sense_amp
xsense9  SAE BL9  BLB9  Q9  VDDP VSS ulvr_sense_amp
xsense10 SAE BL10 BLB10 Q10 VDDP VSS ulvr_sense_amp
xsense11 SAE BL11 BLB11 Q11 VDDP VSS ulvr_sense_amp
xsense12 SAE BL12 BLB12 Q12 VDDP VSS ulvr_sense_amp
xsense13 SAE BL13 BLB13 Q13 VDDP VSS ulvr_sense_amp
xsense14 SAE BL14 BLB14 Q14 VDDP VSS ulvr_sense_amp
xsense15 SAE BL15 BLB15 Q15 VDDP VSS ulvr_sense_amp

.ends ulvr16x16
