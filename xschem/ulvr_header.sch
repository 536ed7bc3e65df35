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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MHDR L=0.15 W=20 nf=8 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {hvt 20/0.15 in 8 fingers of 2.5, low off leakage, lifts 3 pF to 95% of VDDA within 15 ns at ss, n-well on VDDA} 100 -10 0 0 0.2 0.2 {}
