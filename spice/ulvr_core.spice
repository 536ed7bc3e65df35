* ============================================================================
* ulvr_core.spice   cell array with main header and retention switch
* ============================================================================

.subckt ulvr_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14
+ BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12
+ BLB13 BLB14 BLB15 HDRG RETON VDDA VRET VVDD VSS

xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13
+ BLB14 BLB15 VVDD VRET VSS ulvr_array16x16

xheader HDRG  VDDA VVDD     ulvr_header
xretsw  RETON VRET VVDD VSS ulvr_retsw

.ends ulvr_core
