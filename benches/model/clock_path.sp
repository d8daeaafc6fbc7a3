* Clock, read decoder and wordline driver of the model's read stage

.include header.spice
.include netlist.spice
.include stdcells.spice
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

* Two column slices as the rest of the RWL load, every cell at 0 so neither reads
Xcola 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pchb low rdoa vdd vddp vssa 0 blerf8_column
Xcolb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pchb low rdob vdd vddp vssa 0 blerf8_column

* Two read latches as the rest of the RLE load
Xrla rdoa rle rleb clamp qa vddp 0 blerf8_read_latch
Xrlb rdob rle rleb clamp qb vddp 0 blerf8_read_latch
Xroutea qa 0 cparasitic c=40f
Xrouteb qb 0 cparasitic c=40f

.ic v(xcola.x0.q)=0 v(xcola.x0.qb)={vdd} v(xcolb.x0.q)=0 v(xcolb.x0.qb)={vdd}
.ic v(xcola.x1.q)=0 v(xcola.x1.qb)={vdd} v(xcolb.x1.q)=0 v(xcolb.x1.qb)={vdd}
.ic v(xcola.x2.q)=0 v(xcola.x2.qb)={vdd} v(xcolb.x2.q)=0 v(xcolb.x2.qb)={vdd}
.ic v(xcola.x3.q)=0 v(xcola.x3.qb)={vdd} v(xcolb.x3.q)=0 v(xcolb.x3.qb)={vdd}
.ic v(xcola.x4.q)=0 v(xcola.x4.qb)={vdd} v(xcolb.x4.q)=0 v(xcolb.x4.qb)={vdd}
.ic v(xcola.x5.q)=0 v(xcola.x5.qb)={vdd} v(xcolb.x5.q)=0 v(xcolb.x5.qb)={vdd}
.ic v(xcola.x6.q)=0 v(xcola.x6.qb)={vdd} v(xcolb.x6.q)=0 v(xcolb.x6.qb)={vdd}
.ic v(xcola.x7.q)=0 v(xcola.x7.qb)={vdd} v(xcolb.x7.q)=0 v(xcolb.x7.qb)={vdd}
.ic v(xcola.x8.q)=0 v(xcola.x8.qb)={vdd} v(xcolb.x8.q)=0 v(xcolb.x8.qb)={vdd}
.ic v(xcola.x9.q)=0 v(xcola.x9.qb)={vdd} v(xcolb.x9.q)=0 v(xcolb.x9.qb)={vdd}
.ic v(xcola.x10.q)=0 v(xcola.x10.qb)={vdd} v(xcolb.x10.q)=0 v(xcolb.x10.qb)={vdd}
.ic v(xcola.x11.q)=0 v(xcola.x11.qb)={vdd} v(xcolb.x11.q)=0 v(xcolb.x11.qb)={vdd}
.ic v(xcola.x12.q)=0 v(xcola.x12.qb)={vdd} v(xcolb.x12.q)=0 v(xcolb.x12.qb)={vdd}
.ic v(xcola.x13.q)=0 v(xcola.x13.qb)={vdd} v(xcolb.x13.q)=0 v(xcolb.x13.qb)={vdd}
.ic v(xcola.x14.q)=0 v(xcola.x14.qb)={vdd} v(xcolb.x14.q)=0 v(xcolb.x14.qb)={vdd}
.ic v(xcola.x15.q)=0 v(xcola.x15.qb)={vdd} v(xcolb.x15.q)=0 v(xcolb.x15.qb)={vdd}

.save v(bench) v(clk) v(rwl3) v(rle)

.tran 20p 31e-9

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = sentinel
meas tran reached find v(bench) at=30.5e-9
if reached = sentinel
  echo "Error: the run ended early"
  quit 1
end

* Time RWL and the read latch clock from the CLK pin, second read of row 3
let half = rail / 2
let wordline = sentinel
let latch = sentinel
meas tran wordline trig v(clk) val=$&half rise=2 targ v(rwl3) val=$&half rise=1 td=15e-9
meas tran latch trig v(clk) val=$&half rise=2 targ v(rle) val=$&half rise=1 td=15e-9
if wordline = sentinel or latch = sentinel
  echo "Error: clock path measure missing"
  quit 1
end
let clk_rwl_ns = wordline * 1e9
let clk_rle_ns = latch * 1e9
echo "clk_rwl_ns = $&clk_rwl_ns"
echo "clk_rle_ns = $&clk_rle_ns"
.endc
.end
