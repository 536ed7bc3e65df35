v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_sense_amp: StrongARM latch, NAND SR latch, output buffer} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=SAE}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=BL}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=BLB}
C {opin.sym} -500 -310 0 0 {name=p4 lab=Q}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MNT L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=VSS}
T {tail: as wide as one input device} -160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNIL L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=XL}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VSS}
T {input pair: width sets the offset} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNIR L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=XR}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=BLB}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VSS}
T {input pair: width sets the offset} 640 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MNLL L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 980 -400 0 0 {name=l14 lab=RN}
C {lab_pin.sym} 1020 -370 0 1 {name=l15 lab=XL}
C {lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VSS}
T {latch n: half the input width} 1040 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MNLR L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l17 lab=RN}
C {lab_pin.sym} 1380 -400 0 0 {name=l18 lab=SN}
C {lab_pin.sym} 1420 -370 0 1 {name=l19 lab=XR}
C {lab_pin.sym} 1420 -400 0 1 {name=l20 lab=VSS}
T {latch n: half the input width} 1440 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MPLL L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l22 lab=RN}
C {lab_pin.sym} -180 -170 0 1 {name=l23 lab=SN}
C {lab_pin.sym} -180 -200 0 1 {name=l24 lab=VDD}
T {latch p: equal to the latch n; regular: both ends at VDD in retention} -160 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPLR L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=SN}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=RN}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=VDD}
T {latch p: equal to the latch n; regular: both ends at VDD in retention} 240 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPSL L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=VDD}
T {reset: minimum, 10 ns to precharge} 640 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPSR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=RN}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=VDD}
T {reset: minimum, 10 ns to precharge} 1040 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPXL L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 1420 -170 0 1 {name=l39 lab=XL}
C {lab_pin.sym} 1420 -200 0 1 {name=l40 lab=VDD}
T {reset of the inner node, clears memory} 1440 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MPXR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} -180 30 0 1 {name=l43 lab=XR}
C {lab_pin.sym} -180 0 0 1 {name=l44 lab=VDD}
T {reset of the inner node, clears memory} -160 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l46 lab=SN}
C {lab_pin.sym} 220 30 0 1 {name=l47 lab=QL}
C {lab_pin.sym} 220 0 0 1 {name=l48 lab=VDD}
T {SR NAND: SN low sets QL; hvt: off side follows the stored Q} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=QLB}
C {lab_pin.sym} 620 30 0 1 {name=l51 lab=QL}
C {lab_pin.sym} 620 0 0 1 {name=l52 lab=VDD}
T {SR NAND feedback; hvt: off side follows the stored Q} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNS1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=NS}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=SN}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=VSS}
T {SR NAND 2-stack: SN at the bottom, so SN and RN see equal load} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNS2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=QL}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=QLB}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=NS}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSS}
T {SR NAND 2-stack: 2x unit width} 1440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 200 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -220 200 0 0 {name=l62 lab=RN}
C {lab_pin.sym} -180 230 0 1 {name=l63 lab=QLB}
C {lab_pin.sym} -180 200 0 1 {name=l64 lab=VDD}
T {SR NAND: RN low sets QLB; hvt: off side follows the stored Q} -160 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l66 lab=QL}
C {lab_pin.sym} 220 230 0 1 {name=l67 lab=QLB}
C {lab_pin.sym} 220 200 0 1 {name=l68 lab=VDD}
T {SR NAND feedback; hvt: off side follows the stored Q} 240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNR1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l69 lab=NR}
C {lab_pin.sym} 580 200 0 0 {name=l70 lab=RN}
C {lab_pin.sym} 620 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l72 lab=VSS}
T {SR NAND 2-stack: RN at the bottom, so SN and RN see equal load} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNR2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l73 lab=QLB}
C {lab_pin.sym} 980 200 0 0 {name=l74 lab=QL}
C {lab_pin.sym} 1020 230 0 1 {name=l75 lab=NR}
C {lab_pin.sym} 1020 200 0 1 {name=l76 lab=VSS}
T {SR NAND 2-stack: 2x unit width} 1040 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 1380 200 0 0 {name=l78 lab=QLB}
C {lab_pin.sym} 1420 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l80 lab=VSS}
T {output buffer into 10 fF} 1440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 400 0 0 {name=MPQ L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -220 400 0 0 {name=l82 lab=QLB}
C {lab_pin.sym} -180 430 0 1 {name=l83 lab=Q}
C {lab_pin.sym} -180 400 0 1 {name=l84 lab=VDD}
T {output buffer: 2x the n; hvt: off side follows the stored Q} -160 440 0 0 0.15 0.15 {}
