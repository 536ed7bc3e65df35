v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulvr_switch_driver, header off hard and on slowly, RETON between the two} -400 -420 0 0 0.4 0.4 {}
T {every pFET whose gate is not held low in retention is hvt} -400 -370 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=SLEEP}
C {opin.sym} -400 -130 0 0 {name=p2 lab=HDRG}
C {opin.sym} -400 -100 0 0 {name=p3 lab=RETON}
C {iopin.sym} -400 -70 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -200 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=SLEEPB}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=VDDH}
T {sleep inverter} 0 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l5 lab=SLEEPB}
C {lab_pin.sym} -120 -100 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} -80 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 -100 0 1 {name=l8 lab=VSS}
T {sleep inverter} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPH L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=VDDH}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=SLEEPB}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=HDRG}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDDH}
T {turns the header off hard, HDRG at VDDH in about 0.1 ns} 700 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=HDRG}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=RETOFF}
C {lab_pin.sym} 620 -70 0 1 {name=l15 lab=NH}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VSS}
T {interlock, HDRG falls only once RETON is below the switch threshold} 700 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNH2 L=4.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=NH}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=SLEEPB}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VSS}
T {L 4.0, current-limited fall turns the header on over about 5 ns} 700 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -200 0 0 {name=MPD L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l21 lab=VDDH}
C {lab_pin.sym} 1280 -200 0 0 {name=l22 lab=HDRG}
C {lab_pin.sym} 1320 -170 0 1 {name=l23 lab=DETB}
C {lab_pin.sym} 1320 -200 0 1 {name=l24 lab=VDDH}
T {entry detector, skewed high, trips 0.7 to 0.95 V below VDDH} 1400 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MND L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l25 lab=DETB}
C {lab_pin.sym} 1280 -100 0 0 {name=l26 lab=HDRG}
C {lab_pin.sym} 1320 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=VSS}
T {weak and long, sets the high trip} 1400 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l29 lab=VDDH}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=SLEEPB}
C {lab_pin.sym} 1320 30 0 1 {name=l31 lab=NN}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=VDDH}
T {NOR of SLEEPB and DETB} 1400 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l33 lab=NN}
C {lab_pin.sym} 1280 100 0 0 {name=l34 lab=DETB}
C {lab_pin.sym} 1320 130 0 1 {name=l35 lab=RETN}
C {lab_pin.sym} 1320 100 0 1 {name=l36 lab=VDDH}
T {NOR of SLEEPB and DETB} 1400 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 lab=RETN}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=SLEEPB}
C {lab_pin.sym} 1320 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l40 lab=VSS}
T {NOR, RETON falls as soon as SLEEP does} 1400 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l41 lab=RETN}
C {lab_pin.sym} 1280 300 0 0 {name=l42 lab=DETB}
C {lab_pin.sym} 1320 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l44 lab=VSS}
T {NOR of SLEEPB and DETB} 1400 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -200 0 0 {name=MP3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l45 lab=VDDH}
C {lab_pin.sym} 1980 -200 0 0 {name=l46 lab=RETN}
C {lab_pin.sym} 2020 -170 0 1 {name=l47 lab=RETONB}
C {lab_pin.sym} 2020 -200 0 1 {name=l48 lab=VDDH}
T {RETONB for the RETON driver} 2100 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l49 lab=RETONB}
C {lab_pin.sym} 1980 -100 0 0 {name=l50 lab=RETN}
C {lab_pin.sym} 2020 -70 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 -100 0 1 {name=l52 lab=VSS}
T {RETONB for the RETON driver} 2100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l53 lab=VDDH}
C {lab_pin.sym} 1980 0 0 0 {name=l54 lab=RETONB}
C {lab_pin.sym} 2020 30 0 1 {name=l55 lab=RETON}
C {lab_pin.sym} 2020 0 0 1 {name=l56 lab=VDDH}
T {RETON driver for the 2.0/0.15 switch gate} 2100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l57 lab=RETON}
C {lab_pin.sym} 1980 100 0 0 {name=l58 lab=RETONB}
C {lab_pin.sym} 2020 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l60 lab=VSS}
T {RETON driver for the 2.0/0.15 switch gate} 2100 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 -200 0 0 {name=MPW L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l61 lab=VDDH}
C {lab_pin.sym} 2680 -200 0 0 {name=l62 lab=RETON}
C {lab_pin.sym} 2720 -170 0 1 {name=l63 lab=RETOFF}
C {lab_pin.sym} 2720 -200 0 1 {name=l64 lab=VDDH}
T {wake detector on RETON, weak and long, sets the low trip} 2800 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=MNW L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l65 lab=RETOFF}
C {lab_pin.sym} 2680 -100 0 0 {name=l66 lab=RETON}
C {lab_pin.sym} 2720 -70 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2720 -100 0 1 {name=l68 lab=VSS}
T {wake detector, skewed low, trips at 0.5 to 0.65 V} 2800 -110 0 0 0.2 0.2 {}
