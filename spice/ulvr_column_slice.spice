* ============================================================================
* ulvr_column_slice.spice   periphery of one column at the array pitch
* ============================================================================

.subckt ulvr_column_slice PREB PARK WREN SAE D Q BL BLB VDD VSS
xpre  PREB PARK BL BLB VDD VSS   ulvr_precharge
xwrd  D WREN BL BLB VDD VSS      ulvr_write_driver
xsa   SAE BL BLB Q VDD VSS       ulvr_sense_amp
.ends ulvr_column_slice
