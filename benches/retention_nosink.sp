* retention_nosink.sp   retention bench with a VRET source that cannot sink

.include benches/macro_levels.inc
.include benches/macro_harness.inc
.include benches/retention_stimulus.inc

* The retention rail is fed through a sharp diode in place of the 10 ohm
* resistor, so the charge that VVDD dumps at entry can only go into the 1 nF
* decoupling and the array.
vret vret_src 0 {vret}
dnosink vret_src vret dsharp
.model dsharp d(is=1e-12 n=0.05)
cret vret 0 1n

.include benches/retention_readout.inc
.end
