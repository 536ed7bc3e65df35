v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_precharge: precharge, equalise and park of one column} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=PREB}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=PARK}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=BL}
C {iopin.sym} -500 -310 0 0 {name=p4 lab=BLB}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -400 0 0 {name=MPL L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=PREB}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=BL}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=VDD}
T {restores a full-swing bitline in the CLK-low half; hvt: off on PREB in retention} -160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MPR L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=PREB}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {restores a full-swing bitline in the CLK-low half; hvt: off on PREB in retention} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -400 0 0 {name=MPEQ L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=PREB}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VDD}
T {equalise: same width as the precharge pair; hvt: off on PREB in retention} 640 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MNKL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13 lab=BL}
C {lab_pin.sym} 980 -400 0 0 {name=l14 lab=PARK}
C {lab_pin.sym} 1020 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VSS}
T {park: minimum, only holds leakage} 1040 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MNKR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l17 lab=BLB}
C {lab_pin.sym} 1380 -400 0 0 {name=l18 lab=PARK}
C {lab_pin.sym} 1420 -370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1420 -400 0 1 {name=l20 lab=VSS}
T {park: minimum, only holds leakage} 1440 -360 0 0 0.15 0.15 {}
