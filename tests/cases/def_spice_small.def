VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN toy ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
COMPONENTS 5 ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - stage\[1\] sky130_fd_sc_hd__inv_1 + PLACED ( 460 0 ) N ;
    - hold sky130_fd_sc_hd__dfrtp_1 + PLACED ( 1840 0 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 6000 0 ) N ;
    - FILLER_0_9 sky130_fd_sc_hd__fill_1
      + SOURCE DIST + PLACED ( 8000 0 ) N ;
END COMPONENTS
PINS 6 ;
    - Y\[1\] + NET hold_q + DIRECTION OUTPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -400 ) ( 140 400 ) + FIXED ( 3000 9600 ) N ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -400 ) ( 140 400 ) + FIXED ( 1000 400 ) N ;
    - Y\[0\] + NET Y\[0\] + DIRECTION OUTPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -400 ) ( 140 400 ) + FIXED ( 2000 9600 ) N ;
    - CLK + NET CLK + DIRECTION INPUT + USE SIGNAL
      + PORT + LAYER met2 ( -140 -400 ) ( 140 400 ) + FIXED ( 4000 400 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT + LAYER met5 ( -1000 -800 ) ( 1000 800 ) + FIXED ( 5000 7000 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT + LAYER met5 ( -1000 -800 ) ( 1000 800 ) + FIXED ( 5000 3000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VPWR ) ( * VPB ) + USE POWER ;
    - VSS ( * VGND ) ( * VNB ) + USE GROUND ;
END SPECIALNETS
NETS 5 ;
    - A ( PIN A ) ( stage\[1\] A ) + USE SIGNAL
      + ROUTED met2 ( 1000 400 ) ( 1000 2000 ) ;
    - Y\[0\] ( PIN Y\[0\] ) ( stage\[1\] Y ) ( hold D ) + USE SIGNAL
      + ROUTED met1 ( 1500 2000 ) ( 2000 2000 ) ;
    - hold_q ( PIN Y\[1\] ) ( hold Q ) + USE SIGNAL ;
    - CLK ( PIN CLK ) ( hold CLK ) + USE CLOCK ;
    - one ( tie HI ) ( hold RESET_B ) + USE SIGNAL ;
END NETS
END DESIGN
