ULVR column read at the macro's sense timing
* ============================================================================
* sense.sp   one column read at the macro's sense timing
* ============================================================================

* value under test, stepped by the control block
.param bit = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vvdd  vvdd  0  {vdd}
vret  vret  0  {vret}

* ----------------------------------------------------------------------------
* Clock and registered inputs
* ----------------------------------------------------------------------------
* Every input moves 150 ps after a rising edge, as a register output would,
* and reaches the blocks through a kit buffer.
vclk  clks  0  pulse(0 {vdd} 2n 150p 150p 9.85n 20n)
rclk  clks  clk  1k

va0   a0s  0  pwl(0 {vdd*bit}     2.15n {vdd*bit}     2.3n {vdd*(1-bit)})
va1   a1s  0  pwl(0 {vdd*(1-bit)} 2.15n {vdd*(1-bit)} 2.3n {vdd*bit})
va2   a2s  0  pwl(0 {vdd*bit}     2.15n {vdd*bit}     2.3n {vdd*(1-bit)})
va3   a3s  0  pwl(0 {vdd*(1-bit)} 2.15n {vdd*(1-bit)} 2.3n {vdd*bit})
vd    ds   0  {vdd*bit}
vwr   wrs  0  0
vrd   rds  0  {vdd}

ra0   a0s  a0i  1k
ra1   a1s  a1i  1k
ra2   a2s  a2i  1k
ra3   a3s  a3i  1k
rd    ds   di   1k
rwr   wrs  wri  1k
rrd   rds  rdi  1k

xba0  a0i  0 0 vdd vdd  a0   sky130_fd_sc_hd__buf_2
xba1  a1i  0 0 vdd vdd  a1   sky130_fd_sc_hd__buf_2
xba2  a2i  0 0 vdd vdd  a2   sky130_fd_sc_hd__buf_2
xba3  a3i  0 0 vdd vdd  a3   sky130_fd_sc_hd__buf_2
xbd   di   0 0 vdd vdd  d    sky130_fd_sc_hd__buf_2
xbwr  wri  0 0 vdd vdd  wr   sky130_fd_sc_hd__buf_1
xbrd  rdi  0 0 vdd vdd  rd   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Timing control
* ----------------------------------------------------------------------------
* The macro's own timing cells, with the park held off and the registers
* released from reset before the edge. The wordline rises here 40 to 70 ps
* sooner after WLEN than on the extracted bank, so the SAE chain takes a
* clkdlybuf4s18 where the macro has a clkdlybuf4s25, which puts SAE no later
* after the wordline than in the macro.
.include benches/sense_control.inc
vrst  rsts  0  pwl(0 0 1n 0 1.15n {vdd})
rrst  rsts  rstn  1k
xctl  clk rd wr 0 rstn wlenl preb wlen wren sae vdd 0  sense_control
xdl1  wlen  0 0 vdd vdd  wlenm sky130_fd_sc_hd__clkdlybuf4s18_1
xdl2  wlenm 0 0 vdd vdd  wlenl sky130_fd_sc_hd__buf_1

* the other 15 column slices, from the charge that one extracted slice takes
csae   sae   0  155f
cwren  wren  0  138f
cpreb  preb  0  68f

* ----------------------------------------------------------------------------
* Row decoder and row slices
* ----------------------------------------------------------------------------
xpdl  a0 a1 wlen  pbl0 pbl1 pbl2 pbl3  vdd 0  ulvr_predecoder
xpdh  a2 a3 vdd   pbh0 pbh1 pbh2 pbh3  vdd 0  ulvr_predecoder

xrow0   pbl0 pbh0 wl0   vdd 0  ulvr_row_slice
xrow1   pbl1 pbh0 wl1   vdd 0  ulvr_row_slice
xrow2   pbl2 pbh0 wl2   vdd 0  ulvr_row_slice
xrow3   pbl3 pbh0 wl3   vdd 0  ulvr_row_slice
xrow4   pbl0 pbh1 wl4   vdd 0  ulvr_row_slice
xrow5   pbl1 pbh1 wl5   vdd 0  ulvr_row_slice
xrow6   pbl2 pbh1 wl6   vdd 0  ulvr_row_slice
xrow7   pbl3 pbh1 wl7   vdd 0  ulvr_row_slice
xrow8   pbl0 pbh2 wl8   vdd 0  ulvr_row_slice
xrow9   pbl1 pbh2 wl9   vdd 0  ulvr_row_slice
xrow10  pbl2 pbh2 wl10  vdd 0  ulvr_row_slice
xrow11  pbl3 pbh2 wl11  vdd 0  ulvr_row_slice
xrow12  pbl0 pbh3 wl12  vdd 0  ulvr_row_slice
xrow13  pbl1 pbh3 wl13  vdd 0  ulvr_row_slice
xrow14  pbl2 pbh3 wl14  vdd 0  ulvr_row_slice
xrow15  pbl3 pbh3 wl15  vdd 0  ulvr_row_slice

* predecoded tracks, 45 um of metal2 at 0.26 fF/um as drawn in the bank
cpbl0  pbl0  0  12f
cpbl1  pbl1  0  12f
cpbl2  pbl2  0  12f
cpbl3  pbl3  0  12f
cpbh0  pbh0  0  12f
cpbh1  pbh1  0  12f
cpbh2  pbh2  0  12f
cpbh3  pbh3  0  12f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
xc0   bl blb  wl0   vvdd vret 0  ulvr_cell
xc1   bl blb  wl1   vvdd vret 0  ulvr_cell
xc2   bl blb  wl2   vvdd vret 0  ulvr_cell
xc3   bl blb  wl3   vvdd vret 0  ulvr_cell
xc4   bl blb  wl4   vvdd vret 0  ulvr_cell
xc5   bl blb  wl5   vvdd vret 0  ulvr_cell
xc6   bl blb  wl6   vvdd vret 0  ulvr_cell
xc7   bl blb  wl7   vvdd vret 0  ulvr_cell
xc8   bl blb  wl8   vvdd vret 0  ulvr_cell
xc9   bl blb  wl9   vvdd vret 0  ulvr_cell
xc10  bl blb  wl10  vvdd vret 0  ulvr_cell
xc11  bl blb  wl11  vvdd vret 0  ulvr_cell
xc12  bl blb  wl12  vvdd vret 0  ulvr_cell
xc13  bl blb  wl13  vvdd vret 0  ulvr_cell
xc14  bl blb  wl14  vvdd vret 0  ulvr_cell
xc15  bl blb  wl15  vvdd vret 0  ulvr_cell

xcol  preb 0 wren sae d q  bl blb  vdd 0  ulvr_column_slice

* The bitline and the slice are drawn and extracted. Each wordline carries
* the other fifteen cells of its row, 3.47 fF a cell from the extracted cell,
* and Q its wire to the pin and the next stage.
cq    q     0  10f
cwl0  wl0   0  52f
cwl1  wl1   0  52f
cwl2  wl2   0  52f
cwl3  wl3   0  52f
cwl4  wl4   0  52f
cwl5  wl5   0  52f
cwl6  wl6   0  52f
cwl7  wl7   0  52f
cwl8  wl8   0  52f
cwl9  wl9   0  52f
cwl10 wl10  0  52f
cwl11 wl11  0  52f
cwl12 wl12  0  52f
cwl13 wl13  0  52f
cwl14 wl14  0  52f
cwl15 wl15  0  52f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* The cell read holds bit and the other 15 on the column hold its opposite,
* so the read sees the worst bitline leakage. Row 5 therefore always starts
* with Q low and row 10 with Q high. The output latch starts wrong.
.ic v(xc0.q)={vdd*(1-bit)}  v(xc0.qb)={vdd*bit}
.ic v(xc1.q)={vdd*(1-bit)}  v(xc1.qb)={vdd*bit}
.ic v(xc2.q)={vdd*(1-bit)}  v(xc2.qb)={vdd*bit}
.ic v(xc3.q)={vdd*(1-bit)}  v(xc3.qb)={vdd*bit}
.ic v(xc4.q)={vdd*(1-bit)}  v(xc4.qb)={vdd*bit}
.ic v(xc5.q)=0             v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd*(1-bit)}  v(xc6.qb)={vdd*bit}
.ic v(xc7.q)={vdd*(1-bit)}  v(xc7.qb)={vdd*bit}
.ic v(xc8.q)={vdd*(1-bit)}  v(xc8.qb)={vdd*bit}
.ic v(xc9.q)={vdd*(1-bit)}  v(xc9.qb)={vdd*bit}
.ic v(xc10.q)={vdd}        v(xc10.qb)=0
.ic v(xc11.q)={vdd*(1-bit)} v(xc11.qb)={vdd*bit}
.ic v(xc12.q)={vdd*(1-bit)} v(xc12.qb)={vdd*bit}
.ic v(xc13.q)={vdd*(1-bit)} v(xc13.qb)={vdd*bit}
.ic v(xc14.q)={vdd*(1-bit)} v(xc14.qb)={vdd*bit}
.ic v(xc15.q)={vdd*(1-bit)} v(xc15.qb)={vdd*bit}
.ic v(xcol.xsa_ql)={vdd*(1-bit)} v(xcol.xsa_qlb)={vdd*bit}

.save v(vdd) v(clk) v(sae) v(bl) v(blb) v(q) v(wl5) v(wl10)
.save v(xcol.xsa_sn) v(xcol.xsa_rn)

* ----------------------------------------------------------------------------
* One read of each value
* ----------------------------------------------------------------------------
* Run 0 reads a 0 from row 5, run 1 a 1 from row 10, with the same mismatch
* draw. The row times a read alone, so the cells are set by initial
* conditions and the read comes at the first edge. Each measure starts at -1, so one that finds nothing is
* counted as a read error. Q is sampled 1.5 ns after SAE. The step is held
* at 20 ps because a 50 ps step let the latch resolve a small split the wrong
* way at ff_hot.
.control
set errors = 0
set least = 10
foreach bit 0 1
  if $bit gt 0
    alterparam bit = $bit
    reset
  end
  tran 5p 9n 0 20p

  let half    = vdd[0] / 2
  let wl      = v(wl5) * (1 - $bit) + v(wl10) * $bit
  let latch   = v(xcol.xsa_rn) * (1 - $bit) + v(xcol.xsa_sn) * $bit
  let split   = (v(bl) - v(blb)) * (2 * $bit - 1)
  let t_clk   = -1
  let t_wl    = -1
  let t_split = -1
  let t_sae   = -1
  let t_sa    = -1
  let t_q     = -1
  meas tran t_clk   when v(clk)=$&half rise=1
  meas tran t_wl    when wl=$&half rise=1
  meas tran t_split when split=0.12 rise=1 td=$&t_clk
  meas tran t_sae   when v(sae)=$&half rise=1
  meas tran t_sa    when latch=$&half fall=1
  meas tran t_q     when v(q)=$&half cross=1

  let t_check  = t_sae + 1.5e-9
  let q_check  = -1
  let split_at = -1
  meas tran q_check  find v(q) at=$&t_check
  meas tran split_at find split at=$&t_sae

  let missing = (t_clk lt 0) + (t_wl lt 0) + (t_split lt 0) + (t_sae lt 0) + (t_sa lt 0) + (t_q lt 0)
  let missing = missing + (q_check lt -0.5) + (split_at lt -0.5)
  let wrong   = abs(q_check - $bit * vdd[0]) gt 0.1 * vdd[0]
  let bad     = (missing + wrong) gt 0
  let split{$bit}_mv  = 1000 * split_at
  let split{$bit}_ps  = 1e12 * (t_split - t_wl)
  let wl{$bit}_ns     = 1e9 * (t_wl - t_clk)
  let sae{$bit}_ns    = 1e9 * (t_sae - t_clk)
  let sa{$bit}_ps     = 1e12 * (t_sa - t_sae)
  let q{$bit}_ns      = 1e9 * (t_q - t_sae)
  let access{$bit}_ns = 1e9 * (t_q - t_clk)
  print missing bad split{$bit}_mv split{$bit}_ps wl{$bit}_ns sae{$bit}_ns sa{$bit}_ps q{$bit}_ns access{$bit}_ns

  let errors = $errors + bad
  set errors = $&errors
  let least = $least
  if split_at lt least
    let least = split_at
  end
  set least = $&least
end

let read_errors      = $errors
let bitline_split_mv = 1000 * $least
print read_errors bitline_split_mv
.endc
