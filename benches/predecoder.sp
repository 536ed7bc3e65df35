ULVR predecoder driving its predecoded lines
* ============================================================================
* predecoder.sp   address and enable to predecoded line
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}

* ----------------------------------------------------------------------------
* Address and enable
* ----------------------------------------------------------------------------
* Each input reaches the block through a kit buffer, as from a register.
* EN rises at 1 ns, then A0 and A1 each rise and fall in turn, so every
* line is selected and deselected through both address paths.
ven   ens  0  pwl(0 0  1n 0  1.15n {vdd})
va0   a0s  0  pwl(0 0  3n 0  3.15n {vdd}  5n {vdd}  5.15n 0)
va1   a1s  0  pwl(0 0  7n 0  7.15n {vdd}  9n {vdd}  9.15n 0)
ren   ens  eni  1k
ra0   a0s  a0i  1k
ra1   a1s  a1i  1k
xben  eni  0 0 vdd vdd  en  sky130_fd_sc_hd__buf_2
xba0  a0i  0 0 vdd vdd  a0  sky130_fd_sc_hd__buf_2
xba1  a1i  0 0 vdd vdd  a1  sky130_fd_sc_hd__buf_2

xdut  a0 a1 en  pb0 pb1 pb2 pb3  vdd 0  ulvr_predecoder

* ----------------------------------------------------------------------------
* Loads: four row slices and one met2 track on each line
* ----------------------------------------------------------------------------
* Each line is the A input of four slices. Their B inputs come from the
* other predecoder, of which one line (hb0) is low, so one slice on each line
* switches with it.
vhb   hb  0  {vdd}
xs00  pb0 0   w00 vdd 0  ulvr_row_slice
xs01  pb0 hb  w01 vdd 0  ulvr_row_slice
xs02  pb0 hb  w02 vdd 0  ulvr_row_slice
xs03  pb0 hb  w03 vdd 0  ulvr_row_slice
xs10  pb1 0   w10 vdd 0  ulvr_row_slice
xs11  pb1 hb  w11 vdd 0  ulvr_row_slice
xs12  pb1 hb  w12 vdd 0  ulvr_row_slice
xs13  pb1 hb  w13 vdd 0  ulvr_row_slice
xs20  pb2 0   w20 vdd 0  ulvr_row_slice
xs21  pb2 hb  w21 vdd 0  ulvr_row_slice
xs22  pb2 hb  w22 vdd 0  ulvr_row_slice
xs23  pb2 hb  w23 vdd 0  ulvr_row_slice
xs30  pb3 0   w30 vdd 0  ulvr_row_slice
xs31  pb3 hb  w31 vdd 0  ulvr_row_slice
xs32  pb3 hb  w32 vdd 0  ulvr_row_slice
xs33  pb3 hb  w33 vdd 0  ulvr_row_slice

* 45 um of met2 track from the block to the far slice, 0.26 fF/um as Magic
* extracts an inner track among its seven neighbours over sixteen slices
ctrack0  pb0  0  12f
ctrack1  pb1  0  12f
ctrack2  pb2  0  12f
ctrack3  pb3  0  12f

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(en) v(a0) v(a1) v(pb0) v(pb1) v(pb2) v(pb3)
tran 2p 11n

let half = vdd[0] / 2
let t_en     = -1
let t_a0r    = -1
let t_a0f    = -1
let t_a1r    = -1
let t_a1f    = -1
let t_en_pb0 = -1
let t_a0r_pb0 = -1
let t_a0r_pb1 = -1
let t_a0f_pb0 = -1
let t_a0f_pb1 = -1
let t_a1r_pb0 = -1
let t_a1r_pb2 = -1
let t_a1f_pb0 = -1
let t_a1f_pb2 = -1
meas tran t_en  when v(en)=$&half rise=1
meas tran t_a0r when v(a0)=$&half rise=1
meas tran t_a0f when v(a0)=$&half fall=1
meas tran t_a1r when v(a1)=$&half rise=1
meas tran t_a1f when v(a1)=$&half fall=1
meas tran t_en_pb0  when v(pb0)=$&half fall=1
meas tran t_a0r_pb0 when v(pb0)=$&half rise=1 td=2.5n
meas tran t_a0r_pb1 when v(pb1)=$&half fall=1 td=2.5n
meas tran t_a0f_pb0 when v(pb0)=$&half fall=1 td=4.5n
meas tran t_a0f_pb1 when v(pb1)=$&half rise=1 td=4.5n
meas tran t_a1r_pb0 when v(pb0)=$&half rise=1 td=6.5n
meas tran t_a1r_pb2 when v(pb2)=$&half fall=1 td=6.5n
meas tran t_a1f_pb0 when v(pb0)=$&half fall=1 td=8.5n
meas tran t_a1f_pb2 when v(pb2)=$&half rise=1 td=8.5n

* address edge to the line it deselects and to the line it selects
let a0_rise_desel_ns = 1e9 * (t_a0r_pb0 - t_a0r)
let a0_rise_sel_ns   = 1e9 * (t_a0r_pb1 - t_a0r)
let a0_fall_sel_ns   = 1e9 * (t_a0f_pb0 - t_a0f)
let a0_fall_desel_ns = 1e9 * (t_a0f_pb1 - t_a0f)
let a1_rise_desel_ns = 1e9 * (t_a1r_pb0 - t_a1r)
let a1_rise_sel_ns   = 1e9 * (t_a1r_pb2 - t_a1r)
let a1_fall_sel_ns   = 1e9 * (t_a1f_pb0 - t_a1f)
let a1_fall_desel_ns = 1e9 * (t_a1f_pb2 - t_a1f)
print a0_rise_desel_ns a0_rise_sel_ns a0_fall_sel_ns a0_fall_desel_ns
print a1_rise_desel_ns a1_rise_sel_ns a1_fall_sel_ns a1_fall_desel_ns

let missing = (t_en lt 0) + (t_a0r lt 0) + (t_a0f lt 0) + (t_a1r lt 0) + (t_a1f lt 0)
let missing = missing + (t_en_pb0 lt 0) + (t_a0r_pb0 lt 0) + (t_a0r_pb1 lt 0) + (t_a0f_pb0 lt 0)
let missing = missing + (t_a0f_pb1 lt 0) + (t_a1r_pb0 lt 0) + (t_a1r_pb2 lt 0) + (t_a1f_pb0 lt 0)
let missing = missing + (t_a1f_pb2 lt 0)
let predecode_delay_ns = -1
let en_delay_ns        = -1
if missing = 0
  let edges = vector(8)
  let edges[0] = a0_rise_desel_ns
  let edges[1] = a0_rise_sel_ns
  let edges[2] = a0_fall_sel_ns
  let edges[3] = a0_fall_desel_ns
  let edges[4] = a1_rise_desel_ns
  let edges[5] = a1_rise_sel_ns
  let edges[6] = a1_fall_sel_ns
  let edges[7] = a1_fall_desel_ns
  let predecode_delay_ns = vecmax(edges)
  let en_delay_ns = 1e9 * (t_en_pb0 - t_en)
end
print missing predecode_delay_ns en_delay_ns
.endc
.end
