* Read access from CLK to RD

.include $ROOT/cells/blerf8_column.spice
.include $ROOT/cells/blerf8_footer.spice
.include $ROOT/cells/blerf8_header.spice
.include $ROOT/cells/blerf8_latch.spice
.include $ROOT/cells/blerf8_clock.spice
.include $ROOT/cells/blerf8_decoder.spice
.include $ROOT/cells/blerf8_wordline_driver.spice
.include $ROOT/cells/blerf8_read_latch.spice
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Vbench bench 0 {vdd}

* Stimulus, reads of rows 5, 3, 5, 3, 3 on the edges at 10, 20, 30, 40 and 50 ns
Vclk clk_in 0 PULSE(0 {vdd} 10e-9 0.1n 0.1n 4.9e-9 10e-9)
Vra1 ra1_in 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
Vra2 ra2_in 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
Vlow low_in 0 0
Vhigh high_in 0 {vdd}

* Drivers on the bench supply
Xdrvclk clk clk_in bench 0 sg13g2_buf_4
Xdrvra0 ra0 high_in bench 0 sg13g2_buf_1
Xdrvra1 ra1 ra1_in bench 0 sg13g2_buf_1
Xdrvra2 ra2 ra2_in bench 0 sg13g2_buf_1
Xdrvra3 ra3 low_in bench 0 sg13g2_buf_1
Xdrvre re high_in bench 0 sg13g2_buf_1
Xdrvwle wle high_in bench 0 sg13g2_buf_1
Xdrvlow low low_in bench 0 sg13g2_buf_1
Xdrvhoff hoff low_in bench 0 sg13g2_buf_1
Xdrvbias biason low_in bench 0 sg13g2_buf_1
Xdrvclamp clamp low_in bench 0 sg13g2_buf_1
Xdrvwloff wloff low_in bench 0 sg13g2_buf_1

* Header and footer awake
Xheader hoff vdd vddp 0 blerf8_header
Xfooter biason vdd vssa 0 blerf8_footer

* Clock
Xclock clk req wlck le leb pchb rle rleb vddp 0 blerf8_clock

* Read port latches
Xlra0 ra0 le leb a0 a0b vddp 0 blerf8_latch
Xlra1 ra1 le leb a1 a1b vddp 0 blerf8_latch
Xlra2 ra2 le leb a2 a2b vddp 0 blerf8_latch
Xlra3 ra3 le leb a3 a3b vddp 0 blerf8_latch
Xlre re le leb req reqb vddp 0 blerf8_latch
Xlwle wle le leb wleq wleqb vddp 0 blerf8_latch

* Other 21 latches as gate load on the latch clocks
Xlen 0 le 0 0 sg13_lv_nmos w=6.3u l=0.13u ng=3
Xlep vddp le vddp vddp sg13_lv_pmos w=6.3u l=0.13u ng=3
Xlebp vddp leb vddp vddp sg13_lv_pmos w=12.6u l=0.13u ng=6
Xlebn 0 leb 0 0 sg13_lv_nmos w=3.15u l=0.13u ng=3
Xle_wire le 0 cparasitic c=40f
Xleb_wire leb 0 cparasitic c=40f

* Write decoder as gate load on the wordline clock
Xdec2n 0 wlck 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
Xdec2p vddp wlck vddp vddp sg13_lv_pmos w=1u l=0.13u
Xwlck_wire wlck 0 cparasitic c=20f

* Read decoder and wordline drivers
Xdec a0 a1 a2 a3 a0b a1b a2b a3b wlck req wleq
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vddp 0 blerf8_decoder
Xwld wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wloff vddp 0 blerf8_wordline_driver

* Other 14 columns on each read wordline, read stack gates and wire
Xrwl_gates0 0 rwl0 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire0 rwl0 0 cparasitic c=11.2f
Xrwl_gates1 0 rwl1 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire1 rwl1 0 cparasitic c=11.2f
Xrwl_gates2 0 rwl2 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire2 rwl2 0 cparasitic c=11.2f
Xrwl_gates3 0 rwl3 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire3 rwl3 0 cparasitic c=11.2f
Xrwl_gates4 0 rwl4 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire4 rwl4 0 cparasitic c=11.2f
Xrwl_gates5 0 rwl5 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire5 rwl5 0 cparasitic c=11.2f
Xrwl_gates6 0 rwl6 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire6 rwl6 0 cparasitic c=11.2f
Xrwl_gates7 0 rwl7 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire7 rwl7 0 cparasitic c=11.2f
Xrwl_gates8 0 rwl8 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire8 rwl8 0 cparasitic c=11.2f
Xrwl_gates9 0 rwl9 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire9 rwl9 0 cparasitic c=11.2f
Xrwl_gates10 0 rwl10 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire10 rwl10 0 cparasitic c=11.2f
Xrwl_gates11 0 rwl11 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire11 rwl11 0 cparasitic c=11.2f
Xrwl_gates12 0 rwl12 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire12 rwl12 0 cparasitic c=11.2f
Xrwl_gates13 0 rwl13 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire13 rwl13 0 cparasitic c=11.2f
Xrwl_gates14 0 rwl14 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire14 rwl14 0 cparasitic c=11.2f
Xrwl_gates15 0 rwl15 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
Xrwl_wire15 rwl15 0 cparasitic c=11.2f

* Other 14 columns on the precharge and read latch clocks
Xpch vddp pchb vddp vddp sg13_lv_pmos w=8.4u l=0.13u ng=14
Xpch_wire pchb 0 cparasitic c=12.8f
Xrlen 0 rle 0 0 sg13_lv_nmos w=7u l=0.13u ng=4
Xrlep vddp rle vddp vddp sg13_lv_pmos w=4.2u l=0.13u ng=4
Xrlebp vddp rleb vddp vddp sg13_lv_pmos w=14u l=0.13u ng=8
Xrlebn 0 rleb 0 0 sg13_lv_nmos w=2.1u l=0.13u ng=4
Xrle_wire rle 0 cparasitic c=12.8f
Xrleb_wire rleb 0 cparasitic c=12.8f

* Two column slices at the far end, A reads a 1 and B a 0 from row 3
Xcola 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pchb low rdoa vdd vddp vssa 0 blerf8_column
Xcolb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pchb low rdob vdd vddp vssa 0 blerf8_column

* Read latches, route, clamp gates and output loads
Xrla rdoa rle rleb clamp qa vddp 0 blerf8_read_latch
Xrlb rdob rle rleb clamp qb vddp 0 blerf8_read_latch
Xroutea qa 0 cparasitic c=40f
Xrouteb qb 0 cparasitic c=40f
Xclampa rda 0 qa vdd 0 sg13g2_nor2b_1
Xclampb rdb 0 qb vdd 0 sg13g2_nor2b_1
Xrda_wire rda 0 cparasitic c=20f
Xrdb_wire rdb 0 cparasitic c=20f
Xrda_load rda_load rda bench 0 sg13g2_inv_1
Xrdb_load rdb_load rdb bench 0 sg13g2_inv_1

* Store the opposite value in the other 15 cells of each column
.ic v(xcola.x0.q)=0 v(xcola.x0.qb)={vdd} v(xcolb.x0.q)={vdd} v(xcolb.x0.qb)=0
.ic v(xcola.x1.q)=0 v(xcola.x1.qb)={vdd} v(xcolb.x1.q)={vdd} v(xcolb.x1.qb)=0
.ic v(xcola.x2.q)=0 v(xcola.x2.qb)={vdd} v(xcolb.x2.q)={vdd} v(xcolb.x2.qb)=0
.ic v(xcola.x3.q)={vdd} v(xcola.x3.qb)=0 v(xcolb.x3.q)=0 v(xcolb.x3.qb)={vdd}
.ic v(xcola.x4.q)=0 v(xcola.x4.qb)={vdd} v(xcolb.x4.q)={vdd} v(xcolb.x4.qb)=0
.ic v(xcola.x5.q)=0 v(xcola.x5.qb)={vdd} v(xcolb.x5.q)={vdd} v(xcolb.x5.qb)=0
.ic v(xcola.x6.q)=0 v(xcola.x6.qb)={vdd} v(xcolb.x6.q)={vdd} v(xcolb.x6.qb)=0
.ic v(xcola.x7.q)=0 v(xcola.x7.qb)={vdd} v(xcolb.x7.q)={vdd} v(xcolb.x7.qb)=0
.ic v(xcola.x8.q)=0 v(xcola.x8.qb)={vdd} v(xcolb.x8.q)={vdd} v(xcolb.x8.qb)=0
.ic v(xcola.x9.q)=0 v(xcola.x9.qb)={vdd} v(xcolb.x9.q)={vdd} v(xcolb.x9.qb)=0
.ic v(xcola.x10.q)=0 v(xcola.x10.qb)={vdd} v(xcolb.x10.q)={vdd} v(xcolb.x10.qb)=0
.ic v(xcola.x11.q)=0 v(xcola.x11.qb)={vdd} v(xcolb.x11.q)={vdd} v(xcolb.x11.qb)=0
.ic v(xcola.x12.q)=0 v(xcola.x12.qb)={vdd} v(xcolb.x12.q)={vdd} v(xcolb.x12.qb)=0
.ic v(xcola.x13.q)=0 v(xcola.x13.qb)={vdd} v(xcolb.x13.q)={vdd} v(xcolb.x13.qb)=0
.ic v(xcola.x14.q)=0 v(xcola.x14.qb)={vdd} v(xcolb.x14.q)={vdd} v(xcolb.x14.qb)=0
.ic v(xcola.x15.q)=0 v(xcola.x15.qb)={vdd} v(xcolb.x15.q)={vdd} v(xcolb.x15.qb)=0

.save v(bench) v(clk) v(rda) v(rdb) v(rwl3) v(rle) v(pchb) v(le)

.tran 20p 61e-9

.control
run
* Report the solver's CPU time for the run-time table
rusage time
let sentinel = -1

* Keep the waveforms for the datasheet's plot
wrdata read_waves.txt v(clk) v(rwl3) v(rle) v(rda) v(rdb)

* Fail on a run that stopped early
let reached = sentinel
meas tran reached find v(bench) at=60.5e-9
if reached = sentinel
  echo "Error: the run ended early"
  quit 1
end

let half = rail / 2
let high_level = 0.9 * rail
let low_level = 0.1 * rail
let rise_first = sentinel
let fall_first = sentinel
let rise_second = sentinel
let fall_second = sentinel
let wordline = sentinel
let wordline_low = sentinel
let read_closed = sentinel
let precharge_on = sentinel
let latch_open = sentinel

* Time both reads of row 3 from the CLK pin
meas tran rise_first trig v(clk) val=$&half rise=2 targ v(rda) val=$&half rise=1 td=15e-9
meas tran fall_first trig v(clk) val=$&half rise=2 targ v(rdb) val=$&half fall=1 td=15e-9
meas tran rise_second trig v(clk) val=$&half rise=4 targ v(rda) val=$&half rise=1 td=35e-9
meas tran fall_second trig v(clk) val=$&half rise=4 targ v(rdb) val=$&half fall=1 td=35e-9
meas tran wordline trig v(clk) val=$&half rise=2 targ v(rwl3) val=$&high_level rise=1 td=15e-9

* Order the clock fall against the delayed clock
meas tran wordline_low trig v(clk) val=$&half fall=2 targ v(rwl3) val=$&low_level fall=1 td=20e-9
meas tran read_closed trig v(clk) val=$&half fall=2 targ v(rle) val=$&half fall=1 td=20e-9
meas tran precharge_on trig v(clk) val=$&half fall=2 targ v(pchb) val=$&half fall=1 td=20e-9
meas tran latch_open trig v(clk) val=$&half fall=2 targ v(le) val=$&half rise=1 td=20e-9
if rise_first = sentinel or fall_first = sentinel or rise_second = sentinel or fall_second = sentinel or wordline = sentinel or wordline_low = sentinel or read_closed = sentinel or precharge_on = sentinel or latch_open = sentinel
  echo "Error: read bench measure missing"
  quit 1
end

* Check each read again at the next rising edge and across the precharge
let errors = 0
let a_next = sentinel
let b_next = sentinel
let a_dip = sentinel
let b_peak = sentinel
meas tran a_next find v(rda) at=30e-9
meas tran b_next find v(rdb) at=30e-9
meas tran a_dip min v(rda) from=25e-9 to=30e-9
meas tran b_peak max v(rdb) from=25e-9 to=30e-9
if a_next = sentinel or b_next = sentinel or a_dip = sentinel or b_peak = sentinel
  echo "Error: read bench check missing"
  quit 1
end
if a_next < high_level or b_next > low_level or a_dip < high_level or b_peak > low_level
  let errors = errors + 1
  echo "first read changed before the next edge"
end
let a_next = sentinel
let b_next = sentinel
let a_dip = sentinel
let b_peak = sentinel
meas tran a_next find v(rda) at=50e-9
meas tran b_next find v(rdb) at=50e-9
meas tran a_dip min v(rda) from=45e-9 to=50e-9
meas tran b_peak max v(rdb) from=45e-9 to=50e-9
if a_next = sentinel or b_next = sentinel or a_dip = sentinel or b_peak = sentinel
  echo "Error: read bench check missing"
  quit 1
end
if a_next < high_level or b_next > low_level or a_dip < high_level or b_peak > low_level
  let errors = errors + 1
  echo "second read changed before the next edge"
end

let a_next = sentinel
let b_next = sentinel
let a_dip = sentinel
let b_peak = sentinel
meas tran a_next find v(rda) at=60e-9
meas tran b_next find v(rdb) at=60e-9
meas tran a_dip min v(rda) from=55e-9 to=60e-9
meas tran b_peak max v(rdb) from=55e-9 to=60e-9
if a_next = sentinel or b_next = sentinel or a_dip = sentinel or b_peak = sentinel
  echo "Error: read bench check missing"
  quit 1
end
if a_next < high_level or b_next > low_level or a_dip < high_level or b_peak > low_level
  let errors = errors + 1
  echo "third read changed before the next edge"
end

* Time RD leaving its old level, to 90% falling or 10% rising
let hold_a_fall = sentinel
let hold_b_fall_first = sentinel
let hold_b_fall_second = sentinel
let hold_a_rise_first = sentinel
let hold_a_rise_second = sentinel
let hold_b_rise = sentinel
meas tran hold_a_fall trig v(clk) val=$&half rise=3 targ v(rda) val=$&high_level fall=1 td=25e-9
meas tran hold_b_fall_first trig v(clk) val=$&half rise=2 targ v(rdb) val=$&high_level fall=1 td=15e-9
meas tran hold_b_fall_second trig v(clk) val=$&half rise=4 targ v(rdb) val=$&high_level fall=1 td=35e-9
meas tran hold_a_rise_first trig v(clk) val=$&half rise=2 targ v(rda) val=$&low_level rise=1 td=15e-9
meas tran hold_a_rise_second trig v(clk) val=$&half rise=4 targ v(rda) val=$&low_level rise=1 td=35e-9
meas tran hold_b_rise trig v(clk) val=$&half rise=3 targ v(rdb) val=$&low_level rise=1 td=25e-9
if hold_a_fall = sentinel or hold_b_fall_first = sentinel or hold_b_fall_second = sentinel or hold_a_rise_first = sentinel or hold_a_rise_second = sentinel or hold_b_rise = sentinel
  echo "Error: read bench hold measure missing"
  quit 1
end
let hold = min(min(min(hold_a_fall, hold_b_fall_first), min(hold_b_fall_second, hold_a_rise_first)), min(hold_a_rise_second, hold_b_rise))

* Read a 1 after a 1, where RD can dip as the read latch opens onto the precharged line
* Neither measure need succeed: with no dip below 90%, RD never left its level.
* A dip below 50% makes the read valid only when RD is back above 50%.
let dip_fall = sentinel
let dip_recover = sentinel
let dip_valid = sentinel
meas tran dip_fall trig v(clk) val=$&half rise=5 targ v(rda) val=$&high_level fall=1 td=45e-9
meas tran dip_recover trig v(clk) val=$&half rise=5 targ v(rda) val=$&high_level rise=1 td=45e-9
meas tran dip_valid trig v(clk) val=$&half rise=5 targ v(rda) val=$&half rise=1 td=45e-9
let dip_ns = 0
if dip_fall > 0
  let hold = min(hold, dip_fall)
  let dip_ns = (dip_recover - dip_fall) * 1e9
end

* Report
let hold_ns = hold * 1e9
echo "hold_ns = $&hold_ns"
echo "dip_ns = $&dip_ns"
let rise_ns = max(rise_first, rise_second) * 1e9
let fall_ns = max(fall_first, fall_second) * 1e9
let rwl_ns = wordline * 1e9
let delayed_margin_ns = (min(precharge_on, latch_open) - max(wordline_low, read_closed)) * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rwl_ns = $&rwl_ns"
echo "delayed_margin_ns = $&delayed_margin_ns"
echo "read_errors = $&errors"
let access_ns = max(rise_ns, fall_ns)
if dip_valid > 0
  let access_ns = max(access_ns, dip_valid * 1e9)
end

* Count a wrong read, or a delayed clock out of order, as an access longer than any cycle
if errors > 0 or delayed_margin_ns < 0
  echo "read data changed before the next edge, or the delayed clock is out of order"
  let access_ns = 99
end
echo "access_ns = $&access_ns"
.endc
.end
