v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_predecoder: 2-to-4 NAND3 predecoder, active-low outputs} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=A1}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -500 -310 0 0 {name=p4 lab=PB0}
C {opin.sym} -500 -280 0 0 {name=p5 lab=PB1}
C {opin.sym} -500 -250 0 0 {name=p6 lab=PB2}
C {opin.sym} -500 -220 0 0 {name=p7 lab=PB3}
C {iopin.sym} -500 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MNA0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=A0B}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=A0}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=VSS}
T {address inverter: drives two NAND3 inputs and their bus} -160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPA0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=A0B}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {2x the n for equal edges; regular: address register cleared in retention} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=A1B}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VSS}
T {address inverter: drives two NAND3 inputs and their bus} 640 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPA1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 1020 -370 0 1 {name=l15 lab=A1B}
C {lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VDD}
T {2x the n for equal edges; regular: address register cleared in retention} 1040 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MN0E L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l17 lab=PB0}
C {lab_pin.sym} 1380 -400 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1420 -370 0 1 {name=l19 lab=S0A}
C {lab_pin.sym} 1420 -400 0 1 {name=l20 lab=VSS}
T {3-stack: 3x unit width; EN on top, it arrives last} 1440 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MN0H L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l21 lab=S0A}
C {lab_pin.sym} 1780 -400 0 0 {name=l22 lab=A1B}
C {lab_pin.sym} 1820 -370 0 1 {name=l23 lab=S0B}
C {lab_pin.sym} 1820 -400 0 1 {name=l24 lab=VSS}
T {3-stack: 3x unit width} 1840 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MN0L L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l25 lab=S0B}
C {lab_pin.sym} -220 -200 0 0 {name=l26 lab=A0B}
C {lab_pin.sym} -180 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l28 lab=VSS}
T {3-stack: 3x unit width} -160 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=MP0E L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 220 -170 0 1 {name=l31 lab=PB0}
C {lab_pin.sym} 220 -200 0 1 {name=l32 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 240 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -200 0 0 {name=MP0H L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=A1B}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=PB0}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 640 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=MP0L L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=A0B}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=PB0}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 1040 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MN1E L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l41 lab=PB1}
C {lab_pin.sym} 1380 -200 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1420 -170 0 1 {name=l43 lab=S1A}
C {lab_pin.sym} 1420 -200 0 1 {name=l44 lab=VSS}
T {3-stack: 3x unit width; EN on top, it arrives last} 1440 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MN1H L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l45 lab=S1A}
C {lab_pin.sym} 1780 -200 0 0 {name=l46 lab=A1B}
C {lab_pin.sym} 1820 -170 0 1 {name=l47 lab=S1B}
C {lab_pin.sym} 1820 -200 0 1 {name=l48 lab=VSS}
T {3-stack: 3x unit width} 1840 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MN1L L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l49 lab=S1B}
C {lab_pin.sym} -220 0 0 0 {name=l50 lab=A0}
C {lab_pin.sym} -180 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l52 lab=VSS}
T {3-stack: 3x unit width} -160 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MP1E L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 220 30 0 1 {name=l55 lab=PB1}
C {lab_pin.sym} 220 0 0 1 {name=l56 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MP1H L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=A1B}
C {lab_pin.sym} 620 30 0 1 {name=l59 lab=PB1}
C {lab_pin.sym} 620 0 0 1 {name=l60 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MP1L L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=A0}
C {lab_pin.sym} 1020 30 0 1 {name=l63 lab=PB1}
C {lab_pin.sym} 1020 0 0 1 {name=l64 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN2E L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=PB2}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=S2A}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=VSS}
T {3-stack: 3x unit width; EN on top, it arrives last} 1440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2H L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l69 lab=S2A}
C {lab_pin.sym} 1780 0 0 0 {name=l70 lab=A1}
C {lab_pin.sym} 1820 30 0 1 {name=l71 lab=S2B}
C {lab_pin.sym} 1820 0 0 1 {name=l72 lab=VSS}
T {3-stack: 3x unit width} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MN2L L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l73 lab=S2B}
C {lab_pin.sym} -220 200 0 0 {name=l74 lab=A0B}
C {lab_pin.sym} -180 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=l76 lab=VSS}
T {3-stack: 3x unit width} -160 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MP2E L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 220 230 0 1 {name=l79 lab=PB2}
C {lab_pin.sym} 220 200 0 1 {name=l80 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 200 0 0 {name=MP2H L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l82 lab=A1}
C {lab_pin.sym} 620 230 0 1 {name=l83 lab=PB2}
C {lab_pin.sym} 620 200 0 1 {name=l84 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 200 0 0 {name=MP2L L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l86 lab=A0B}
C {lab_pin.sym} 1020 230 0 1 {name=l87 lab=PB2}
C {lab_pin.sym} 1020 200 0 1 {name=l88 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 1040 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN3E L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l89 lab=PB3}
C {lab_pin.sym} 1380 200 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1420 230 0 1 {name=l91 lab=S3A}
C {lab_pin.sym} 1420 200 0 1 {name=l92 lab=VSS}
T {3-stack: 3x unit width; EN on top, it arrives last} 1440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN3H L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l93 lab=S3A}
C {lab_pin.sym} 1780 200 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 1820 230 0 1 {name=l95 lab=S3B}
C {lab_pin.sym} 1820 200 0 1 {name=l96 lab=VSS}
T {3-stack: 3x unit width} 1840 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MN3L L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l97 lab=S3B}
C {lab_pin.sym} -220 400 0 0 {name=l98 lab=A0}
C {lab_pin.sym} -180 430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -180 400 0 1 {name=l100 lab=VSS}
T {3-stack: 3x unit width} -160 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 400 0 0 {name=MP3E L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 220 430 0 1 {name=l103 lab=PB3}
C {lab_pin.sym} 220 400 0 1 {name=l104 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 400 0 0 {name=MP3H L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l106 lab=A1}
C {lab_pin.sym} 620 430 0 1 {name=l107 lab=PB3}
C {lab_pin.sym} 620 400 0 1 {name=l108 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=MP3L L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l110 lab=A0}
C {lab_pin.sym} 1020 430 0 1 {name=l111 lab=PB3}
C {lab_pin.sym} 1020 400 0 1 {name=l112 lab=VDD}
T {single pull-up into four NOR inputs and 45 um of track, 2.1 for the deselect edge; hvt: off in retention for some outputs} 1040 440 0 0 0.15 0.15 {}
