v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_cell, ten-transistor dual-mode retention cell} -400 -420 0 0 0.4 0.4 {}
T {AX 0.42/0.35. L 0.35 for low leakage and spread into the parked bitline in retention, and for the read ratio against the stacked pull-down} -330 -290 0 0 0.2 0.2 {}
T {AX 0.42/0.35, as on the left: low leakage and spread into the parked bitline} 560 -310 0 0 0.2 0.2 {}
T {PU 0.42/0.25 regular Vt, since lvt at zero gate bias leaks more than the pull-down sinks at fs 70 C. L centres the retention trip between sf and fs} 50 -150 0 0 0.2 0.2 {}
T {PD1 0.84/0.30, conducts more than L 0.15 below threshold (reverse short-channel effect)} -330 -40 0 0 0.2 0.2 {}
T {PD2 0.84/0.50, long to balance the retention trip with PU and keep its zero-gate leakage under FB} -330 140 0 0 0.2 0.2 {}
T {FB 1.0/0.35 lvt with its gate on VRET, zero-bias current holds NL at the high output in retention} 120 50 0 0 0.2 0.2 {}
T {right half: same sizes as the left} 380 -280 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -70 0 0 {name=p4 lab=VVDD}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VRET}
C {iopin.sym} -400 -10 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 -200 0 0 {name=MAXL L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -230 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -170 -200 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -130 -170 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -130 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPUL L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1L L=0.30 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=NL}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MPD2L L=0.50 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=NL}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 0 0 0 {name=MFBL L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 130 0 0 0 {name=l18 lab=VRET}
C {lab_pin.sym} 170 30 0 1 {name=l19 lab=NL}
C {lab_pin.sym} 170 0 0 1 {name=l20 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -200 0 0 {name=MAXR L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -230 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 630 -200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 670 -170 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 670 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPUR L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l25 lab=VVDD}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 420 -70 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 420 -100 0 1 {name=l28 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPD1R L=0.30 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=NR}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MPD2R L=0.50 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l33 lab=NR}
C {lab_pin.sym} 380 100 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 420 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 0 0 0 {name=MFBR L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l37 lab=QB}
C {lab_pin.sym} 530 0 0 0 {name=l38 lab=VRET}
C {lab_pin.sym} 570 30 0 1 {name=l39 lab=NR}
C {lab_pin.sym} 570 0 0 1 {name=l40 lab=VVDD}
