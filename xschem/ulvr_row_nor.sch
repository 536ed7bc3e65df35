v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_row_nor: NOR2 of two active-low predecode lines} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=B}
C {opin.sym} -500 -340 0 0 {name=p3 lab=Y}
C {iopin.sym} -500 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -400 0 0 {name=MPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=B}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=NM}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=VDD}
T {series pair: B (static address) next to VDD; hvt: PH follows the cleared address} -160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=NM}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {series pair: A (gated by WLEN) next to Y, it arrives last; hvt: PL high in retention} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=A}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VSS}
T {minimum: only turns the wordline off} 640 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 980 -400 0 0 {name=l14 lab=B}
C {lab_pin.sym} 1020 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VSS}
T {minimum: only turns the wordline off} 1040 -360 0 0 0.15 0.15 {}
