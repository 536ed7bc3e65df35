* ============================================================================
* macro_levels.inc   macro top and its routed standard-cell blocks
* ============================================================================
.include spice/ulvr16x16.spice
.include build/spice/ulvr_aon.spice
.include build/spice/ulvr_timing.spice
