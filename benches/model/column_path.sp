* Read wordline to sense output on the column slice, the model's read stage

.include header.spice
.include netlist.spice
.include stdcells.spice
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Vbench bench 0 {vdd}

* Precharge off at 10 ns, row 3 selected 0.15 ns later as the clock and decoder do
Vpch pch_in 0 PWL(0 0 10n 0 10.1n {vdd})
Vwlb wlb_in 0 PWL(0 {vdd} 10.15n {vdd} 10.25n 0 14n 0 14.1n {vdd})
Vlow low_in 0 0
Vhigh high_in 0 {vdd}

* Drivers on the bench supply, a NAND-like edge into the wordline driver
Xdrvpch pchb pch_in bench 0 sg13g2_buf_4
Xdrvwlb wlb3 wlb_in bench 0 sg13g2_buf_1
Xdrvoff wlb_off high_in bench 0 sg13g2_buf_1
Xdrvlow low low_in bench 0 sg13g2_buf_1
Xdrvwloff wloff low_in bench 0 sg13g2_buf_1
Xdrvhoff hoff low_in bench 0 sg13g2_buf_1
Xdrvbias biason low_in bench 0 sg13g2_buf_1

* Header and footer awake
Xheader hoff vdd vddp 0 blerf8_header
Xfooter biason vdd vssa 0 blerf8_footer

* Wordline drivers, row 3 driven and the others held off
Xwld wlb_off wlb_off wlb_off wlb3 wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off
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

* Two column slices at the far end, A reads a 1 and B a 0 from row 3
Xcola 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pchb low rdoa vdd vddp vssa 0 blerf8_column
Xcolb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pchb low rdob vdd vddp vssa 0 blerf8_column

* Open read latches as the sense outputs' load
Xrla rdoa vddp 0 low qa vddp 0 blerf8_read_latch
Xrlb rdob vddp 0 low qb vddp 0 blerf8_read_latch
Xroutea qa 0 cparasitic c=40f
Xrouteb qb 0 cparasitic c=40f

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

.save v(bench) v(rwl3) v(rdoa) v(rdob) v(pchb)

.tran 20p 15e-9

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = sentinel
meas tran reached find v(bench) at=14.5e-9
if reached = sentinel
  echo "Error: the run ended early"
  quit 1
end

* Time the sense output from RWL, and check that B holds its 0
let half = rail / 2
let low_level = 0.1 * rail
let sense = sentinel
let precharge_off = sentinel
let wordline = sentinel
let b_peak = sentinel
meas tran sense trig v(rwl3) val=$&half rise=1 targ v(rdoa) val=$&half rise=1
meas tran precharge_off when v(pchb)=$&half rise=1
meas tran wordline when v(rwl3)=$&half rise=1
meas tran b_peak max v(rdob) from=9e-9 to=14e-9
if sense = sentinel or precharge_off = sentinel or wordline = sentinel or b_peak = sentinel
  echo "Error: column path measure missing"
  quit 1
end
if b_peak > low_level
  echo "Error: the column read a 0 as a 1"
  quit 1
end
let rwl_rdo_ns = sense * 1e9
let precharge_lead_ns = (wordline - precharge_off) * 1e9
if precharge_lead_ns le 0
  echo "Error: the precharge is still on when RWL rises"
  quit 1
end
echo "precharge_lead_ns = $&precharge_lead_ns"
echo "rwl_rdo_ns = $&rwl_rdo_ns"
.endc
.end
