* ============================================================================
* macro_levels.inc   hand-written levels above the leaf cells
* ============================================================================
.include spice/ulvr16x16.spice
.include spice/ulvr_control.spice
.include build/spice/ulvr_sequencer.spice
