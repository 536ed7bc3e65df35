v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_header, main header from VDDA to VVDD} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=GATE}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=VVDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MHDR1 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MHDR2 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VVDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MHDR3 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VVDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MHDR4 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VVDD}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MHDR5 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VVDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MHDR6 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=GATE}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=VVDD}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MHDR7 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=VVDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=MHDR8 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=GATE}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=VVDD}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=VDDA}
T {hvt, eight separate 2.5/0.15 devices as drawn, since one nf=8 device leaks 40% less in ngspice than the drawn fingers} 0 100 0 0 0.2 0.2 {}
