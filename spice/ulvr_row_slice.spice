* ============================================================================
* ulvr_row_slice.spice   row NOR and wordline driver of one row
* ============================================================================

.subckt ulvr_row_slice A B WL VDD VSS

xnor    A B RS VDD VSS  ulvr_row_nor
xdriver RS WL VDD VSS   ulvr_wl_driver

.ends ulvr_row_slice
