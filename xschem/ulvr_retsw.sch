v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_retsw, retention switch from VRET to VVDD} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=GATE}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VRET}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=VVDD}
C {iopin.sym} -400 -70 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRET L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VRET}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {2.0/0.15, passes VRET with about 1.4 V of gate drive from VDDH} 100 -10 0 0 0.2 0.2 {}
