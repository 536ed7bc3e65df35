v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_wl_driver: two inverters, WL follows IN} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -500 -370 0 0 {name=p2 lab=WL}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -310 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MN1 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=WLB}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=VSS}
T {first stage: 1.8 so that WLB falls fast into the 10 um output pFET} -160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=WLB}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {first stage: regular, IN held low in retention} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=WL}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=WLB}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VSS}
T {holds 16 access gates low, parks WL in retention} 640 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -400 0 0 {name=MP2 L=0.15 W=10.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l14 lab=WLB}
C {lab_pin.sym} 1020 -370 0 1 {name=l15 lab=WL}
C {lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VDD}
T {WL rise into 16 access gates and about 38 fF of drawn wordline, 0.4 ns at ss_cold; hvt: WLB high in retention} 1040 -360 0 0 0.15 0.15 {}
