ULVR column read through the drawn column slice at the macro's sense timing
* ============================================================================
* column_read.sp   write and read of each value through the slice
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
* The address and data move 150 ps after a rising edge, as a register output
* would, and reach the blocks through a kit buffer. The write and read
* requests go to the access registers of the timing control, so they change
* in the middle of the first cycle. PARK is held low by the sequencer in
* active mode.
vclk  clks  0  pulse(0 {vdd} 2n 150p 150p 9.85n 20n)
rclk  clks  clk  1k

va0   a0s  0  pwl(0 {vdd*bit}     2.15n {vdd*bit}     2.3n {vdd*(1-bit)})
va1   a1s  0  pwl(0 {vdd*(1-bit)} 2.15n {vdd*(1-bit)} 2.3n {vdd*bit})
va2   a2s  0  pwl(0 {vdd*bit}     2.15n {vdd*bit}     2.3n {vdd*(1-bit)})
va3   a3s  0  pwl(0 {vdd*(1-bit)} 2.15n {vdd*(1-bit)} 2.3n {vdd*bit})
vd    ds   0  pwl(0 {vdd*bit}     22.15n {vdd*bit}    22.3n {vdd*(1-bit)})
vwr   wrs  0  pwl(0 {vdd}         15n {vdd}           15.15n 0)
vrd   rds  0  pwl(0 0             15n 0               15.15n {vdd})
vpk   pks  0  0

ra0   a0s  a0i  1k
ra1   a1s  a1i  1k
ra2   a2s  a2i  1k
ra3   a3s  a3i  1k
rd    ds   di   1k
rwr   wrs  wri  1k
rrd   rds  rdi  1k
rpk   pks  pki  1k

xba0  a0i  0 0 vdd vdd  a0    sky130_fd_sc_hd__buf_2
xba1  a1i  0 0 vdd vdd  a1    sky130_fd_sc_hd__buf_2
xba2  a2i  0 0 vdd vdd  a2    sky130_fd_sc_hd__buf_2
xba3  a3i  0 0 vdd vdd  a3    sky130_fd_sc_hd__buf_2
xbd   di   0 0 vdd vdd  d     sky130_fd_sc_hd__buf_2
xbwr  wri  0 0 vdd vdd  wr    sky130_fd_sc_hd__buf_1
xbrd  rdi  0 0 vdd vdd  rd    sky130_fd_sc_hd__buf_1
xbpk  pki  0 0 vdd vdd  park  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Timing control
* ----------------------------------------------------------------------------
* The macro's own timing cells, released from reset before the first edge.
* The static selects and one and2_4 reach the wordline about 0.6 ns sooner
* after WLEN than the macro's decoder, so SAE takes WLEN with no chain, which
* puts it about as far after the wordline as in the macro.
.include benches/sense_control.inc
vrst  rsts  0  pwl(0 0 1n 0 1.15n {vdd})
rrst  rsts  rstn  1k
xctl  clk rd wr park rstn wlen preb wlen wren sae vdd 0  sense_control

* Gates and wire of the other fifteen slices on each control line, from the
* charge that one extracted slice takes at tt: SAE 10.3 fF, WREN 9.2 fF,
* PREB 4.5 fF and PARK 2.6 fF a slice.
csae   sae   0  155f
cwren  wren  0  138f
cpreb  preb  0  68f
cpark  park  0  40f

* ----------------------------------------------------------------------------
* Row decoder and wordline drivers
* ----------------------------------------------------------------------------
* Kit gates decode the address into a static select for each row, and
* WLEN gates each select onto its wordline. Each and2_4 drives its row
* through four 1.0 um hvt pFETs, and every wordline that is not selected is
* held low by its own driver.
xia0  a0  0 0 vdd vdd  a0b  sky130_fd_sc_hd__inv_1
xia1  a1  0 0 vdd vdd  a1b  sky130_fd_sc_hd__inv_1
xia2  a2  0 0 vdd vdd  a2b  sky130_fd_sc_hd__inv_1
xia3  a3  0 0 vdd vdd  a3b  sky130_fd_sc_hd__inv_1

xsel0   a0b  a1b  a2b  a3b  0 0 vdd vdd  sel0   sky130_fd_sc_hd__and4_1
xsel1   a0   a1b  a2b  a3b  0 0 vdd vdd  sel1   sky130_fd_sc_hd__and4_1
xsel2   a0b  a1   a2b  a3b  0 0 vdd vdd  sel2   sky130_fd_sc_hd__and4_1
xsel3   a0   a1   a2b  a3b  0 0 vdd vdd  sel3   sky130_fd_sc_hd__and4_1
xsel4   a0b  a1b  a2   a3b  0 0 vdd vdd  sel4   sky130_fd_sc_hd__and4_1
xsel5   a0   a1b  a2   a3b  0 0 vdd vdd  sel5   sky130_fd_sc_hd__and4_1
xsel6   a0b  a1   a2   a3b  0 0 vdd vdd  sel6   sky130_fd_sc_hd__and4_1
xsel7   a0   a1   a2   a3b  0 0 vdd vdd  sel7   sky130_fd_sc_hd__and4_1
xsel8   a0b  a1b  a2b  a3   0 0 vdd vdd  sel8   sky130_fd_sc_hd__and4_1
xsel9   a0   a1b  a2b  a3   0 0 vdd vdd  sel9   sky130_fd_sc_hd__and4_1
xsel10  a0b  a1   a2b  a3   0 0 vdd vdd  sel10  sky130_fd_sc_hd__and4_1
xsel11  a0   a1   a2b  a3   0 0 vdd vdd  sel11  sky130_fd_sc_hd__and4_1
xsel12  a0b  a1b  a2   a3   0 0 vdd vdd  sel12  sky130_fd_sc_hd__and4_1
xsel13  a0   a1b  a2   a3   0 0 vdd vdd  sel13  sky130_fd_sc_hd__and4_1
xsel14  a0b  a1   a2   a3   0 0 vdd vdd  sel14  sky130_fd_sc_hd__and4_1
xsel15  a0   a1   a2   a3   0 0 vdd vdd  sel15  sky130_fd_sc_hd__and4_1

xwd0    sel0   wlen  0 0 vdd vdd  wl0    sky130_fd_sc_hd__and2_4
xwd1    sel1   wlen  0 0 vdd vdd  wl1    sky130_fd_sc_hd__and2_4
xwd2    sel2   wlen  0 0 vdd vdd  wl2    sky130_fd_sc_hd__and2_4
xwd3    sel3   wlen  0 0 vdd vdd  wl3    sky130_fd_sc_hd__and2_4
xwd4    sel4   wlen  0 0 vdd vdd  wl4    sky130_fd_sc_hd__and2_4
xwd5    sel5   wlen  0 0 vdd vdd  wl5    sky130_fd_sc_hd__and2_4
xwd6    sel6   wlen  0 0 vdd vdd  wl6    sky130_fd_sc_hd__and2_4
xwd7    sel7   wlen  0 0 vdd vdd  wl7    sky130_fd_sc_hd__and2_4
xwd8    sel8   wlen  0 0 vdd vdd  wl8    sky130_fd_sc_hd__and2_4
xwd9    sel9   wlen  0 0 vdd vdd  wl9    sky130_fd_sc_hd__and2_4
xwd10   sel10  wlen  0 0 vdd vdd  wl10   sky130_fd_sc_hd__and2_4
xwd11   sel11  wlen  0 0 vdd vdd  wl11   sky130_fd_sc_hd__and2_4
xwd12   sel12  wlen  0 0 vdd vdd  wl12   sky130_fd_sc_hd__and2_4
xwd13   sel13  wlen  0 0 vdd vdd  wl13   sky130_fd_sc_hd__and2_4
xwd14   sel14  wlen  0 0 vdd vdd  wl14   sky130_fd_sc_hd__and2_4
xwd15   sel15  wlen  0 0 vdd vdd  wl15   sky130_fd_sc_hd__and2_4

* Access gates and wire of the other fifteen cells on each row, from the
* charge that one extracted cell takes on its wordline (3.47 fF).
cwl0   wl0   0  52f
cwl1   wl1   0  52f
cwl2   wl2   0  52f
cwl3   wl3   0  52f
cwl4   wl4   0  52f
cwl5   wl5   0  52f
cwl6   wl6   0  52f
cwl7   wl7   0  52f
cwl8   wl8   0  52f
cwl9   wl9   0  52f
cwl10  wl10  0  52f
cwl11  wl11  0  52f
cwl12  wl12  0  52f
cwl13  wl13  0  52f
cwl14  wl14  0  52f
cwl15  wl15  0  52f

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

* The bitlines carry no wire estimate, since the cells and the slice are
* both extracted.
xcol  preb park wren sae d q bl blb vdd 0  ulvr_column_slice

* output pin load
cq    q     0  10f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Every cell starts at the opposite of bit, so the write flips the target and
* the read sees 15 cells of the other value on the column. Q starts wrong too.
.ic v(xc0.q)={vdd*(1-bit)}  v(xc0.qb)={vdd*bit}
.ic v(xc1.q)={vdd*(1-bit)}  v(xc1.qb)={vdd*bit}
.ic v(xc2.q)={vdd*(1-bit)}  v(xc2.qb)={vdd*bit}
.ic v(xc3.q)={vdd*(1-bit)}  v(xc3.qb)={vdd*bit}
.ic v(xc4.q)={vdd*(1-bit)}  v(xc4.qb)={vdd*bit}
.ic v(xc5.q)={vdd*(1-bit)}  v(xc5.qb)={vdd*bit}
.ic v(xc6.q)={vdd*(1-bit)}  v(xc6.qb)={vdd*bit}
.ic v(xc7.q)={vdd*(1-bit)}  v(xc7.qb)={vdd*bit}
.ic v(xc8.q)={vdd*(1-bit)}  v(xc8.qb)={vdd*bit}
.ic v(xc9.q)={vdd*(1-bit)}  v(xc9.qb)={vdd*bit}
.ic v(xc10.q)={vdd*(1-bit)} v(xc10.qb)={vdd*bit}
.ic v(xc11.q)={vdd*(1-bit)} v(xc11.qb)={vdd*bit}
.ic v(xc12.q)={vdd*(1-bit)} v(xc12.qb)={vdd*bit}
.ic v(xc13.q)={vdd*(1-bit)} v(xc13.qb)={vdd*bit}
.ic v(xc14.q)={vdd*(1-bit)} v(xc14.qb)={vdd*bit}
.ic v(xc15.q)={vdd*(1-bit)} v(xc15.qb)={vdd*bit}
.ic v(xcol.xsa.ql)={vdd*(1-bit)} v(xcol.xsa.qlb)={vdd*bit}

.save v(vdd) v(clk) v(sae) v(bl) v(blb) v(q) v(wl5) v(wl10)
.save v(xcol.xsa.sn) v(xcol.xsa.rn)

* ----------------------------------------------------------------------------
* Write then read, once for each value
* ----------------------------------------------------------------------------
* Run 0 writes and reads a 0 in row 5, run 1 a 1 in row 10. Each measure
* starts at -1, so one that finds nothing is counted as a read error. Q is
* sampled 1.5 ns after SAE, and the step is held at 20 ps (design note 3.2).
.control
set errors = 0
set least = 10
foreach bit 0 1
  if $bit gt 0
    alterparam bit = $bit
    reset
  end
  tran 5p 28n 0 20p

  let half    = vdd[0] / 2
  let wl      = v(wl5) * (1 - $bit) + v(wl10) * $bit
  let latch   = v(xcol.xsa.rn) * (1 - $bit) + v(xcol.xsa.sn) * $bit
  let split   = (v(bl) - v(blb)) * (2 * $bit - 1)
  let t_clk   = -1
  let t_wl    = -1
  let t_split = -1
  let t_sae   = -1
  let t_sa    = -1
  let t_q     = -1
  meas tran t_clk   when v(clk)=$&half rise=2
  meas tran t_wl    when wl=$&half rise=2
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
