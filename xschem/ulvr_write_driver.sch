v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_write_driver: write pull-downs with a gated restore pair} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=WREN}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=BL}
C {iopin.sym} -500 -310 0 0 {name=p4 lab=BLB}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MNDI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=DB}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=D}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=VSS}
T {data inverter: minimum} -160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPDI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=D}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {data inverter: 2x the n; regular: data register cleared in retention} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNWI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=WRENB}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=WREN}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VSS}
T {enable inverter: minimum} 640 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPWI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l14 lab=WREN}
C {lab_pin.sym} 1020 -370 0 1 {name=l15 lab=WRENB}
C {lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VDD}
T {enable inverter: 2x the n} 1040 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MNL1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -220 -200 0 0 {name=l18 lab=DB}
C {lab_pin.sym} -180 -170 0 1 {name=l19 lab=NL}
C {lab_pin.sym} -180 -200 0 1 {name=l20 lab=VSS}
T {BL pull-down: 2-stack overpowers the cell pull-up} -160 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNL2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l21 lab=NL}
C {lab_pin.sym} 180 -200 0 0 {name=l22 lab=WREN}
C {lab_pin.sym} 220 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l24 lab=VSS}
T {BL pull-down enable, next to VSS} 240 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNR1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=BLB}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=D}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=NR}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VSS}
T {BLB pull-down: 2-stack overpowers the cell pull-up} 640 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MNR2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=WREN}
C {lab_pin.sym} 1020 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l32 lab=VSS}
T {BLB pull-down enable, next to VSS} 1040 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 0 0 0 {name=MPEN L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l34 lab=WRENB}
C {lab_pin.sym} -180 30 0 1 {name=l35 lab=PX}
C {lab_pin.sym} -180 0 0 1 {name=l36 lab=VDD}
T {feeds the restore pair only while WREN is high; hvt: WRENB high in retention} -160 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPXL L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l37 lab=PX}
C {lab_pin.sym} 180 0 0 0 {name=l38 lab=BLB}
C {lab_pin.sym} 220 30 0 1 {name=l39 lab=BL}
C {lab_pin.sym} 220 0 0 1 {name=l40 lab=VDD}
T {restore: holds the high side, far weaker than the pull-down} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPXR L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=PX}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=BL}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=BLB}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=VDD}
T {restore: holds the high side, far weaker than the pull-down} 640 40 0 0 0.15 0.15 {}
