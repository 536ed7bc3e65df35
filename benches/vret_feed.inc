* ============================================================================
* vret_feed.inc   retention rail through 10 ohm with 1 nF of decoupling
* ============================================================================
* The charge that VVDD dumps into the rail at entry shows as a bump.

vret vret_src 0 {vret}
rret vret_src vret 10
cret vret 0 1n
