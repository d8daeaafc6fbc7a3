* Periphery clock timing

.include $ROOT/cells/blerf8_clock.spice
.include $ROOT/cells/blerf8_decoder.spice
.include $ROOT/cells/blerf8_wordline_driver.spice
.include $ROOT/cells/blerf8_read_latch.spice
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rvddp supply vddp 2
Cvddp vddp 0 20p
Vbench bench 0 {vdd}

* Stimulus, one clock pulse
Vclk clk_in 0 PWL(0 0 2e-9 0 2.1e-9 {vdd} 7e-9 {vdd} 7.1e-9 0)
Vlow low_in 0 0
Vhigh high_in 0 {vdd}

* Drivers on the bench supply
Xdrvc clk clk_in bench 0 sg13g2_buf_4
Xdrvl low low_in bench 0 sg13g2_buf_1
Xdrvh high high_in bench 0 sg13g2_buf_1

* Clock under test
Xclock clk high wlck le leb pchb rle rleb vddp 0 blerf8_clock

* Load of 27 latches on the latch clocks
Xlen 0 le 0 0 sg13_lv_nmos w=8.1u l=0.13u ng=3
Xlep vddp le vddp vddp sg13_lv_pmos w=8.1u l=0.13u ng=3
Xlebp vddp leb vddp vddp sg13_lv_pmos w=16.2u l=0.13u ng=6
Xlebn 0 leb 0 0 sg13_lv_nmos w=4.05u l=0.13u ng=3
Xle_wire le 0 cparasitic c=40f
Xleb_wire leb 0 cparasitic c=40f

* Load of 16 precharge gates
Xpch vddp pchb vddp vddp sg13_lv_pmos w=9.6u l=0.13u ng=16
Xpch_wire pchb 0 cparasitic c=12.8f

* Read decoder with row 0 selected, and the write decoder as load
Xdec low low low low high high high high wlck high high
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vddp 0 blerf8_decoder
Xwld wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 vddp 0 blerf8_wordline_driver
Xwl0 wl0 0 cparasitic c=23f
Xwl1 wl1 0 cparasitic c=23f
Xwl2 wl2 0 cparasitic c=23f
Xwl3 wl3 0 cparasitic c=23f
Xwl4 wl4 0 cparasitic c=23f
Xwl5 wl5 0 cparasitic c=23f
Xwl6 wl6 0 cparasitic c=23f
Xwl7 wl7 0 cparasitic c=23f
Xwl8 wl8 0 cparasitic c=23f
Xwl9 wl9 0 cparasitic c=23f
Xwl10 wl10 0 cparasitic c=23f
Xwl11 wl11 0 cparasitic c=23f
Xwl12 wl12 0 cparasitic c=23f
Xwl13 wl13 0 cparasitic c=23f
Xwl14 wl14 0 cparasitic c=23f
Xwl15 wl15 0 cparasitic c=23f
Xdec2n 0 wlck 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
Xdec2p vddp wlck vddp vddp sg13_lv_pmos w=1u l=0.13u
Xwlck_wire wlck 0 cparasitic c=20f

* Sixteen read latches
Xrl0 low rle rleb low rq0 vddp 0 blerf8_read_latch
Xrl1 low rle rleb low rq1 vddp 0 blerf8_read_latch
Xrl2 low rle rleb low rq2 vddp 0 blerf8_read_latch
Xrl3 low rle rleb low rq3 vddp 0 blerf8_read_latch
Xrl4 low rle rleb low rq4 vddp 0 blerf8_read_latch
Xrl5 low rle rleb low rq5 vddp 0 blerf8_read_latch
Xrl6 low rle rleb low rq6 vddp 0 blerf8_read_latch
Xrl7 low rle rleb low rq7 vddp 0 blerf8_read_latch
Xrl8 low rle rleb low rq8 vddp 0 blerf8_read_latch
Xrl9 low rle rleb low rq9 vddp 0 blerf8_read_latch
Xrl10 low rle rleb low rq10 vddp 0 blerf8_read_latch
Xrl11 low rle rleb low rq11 vddp 0 blerf8_read_latch
Xrl12 low rle rleb low rq12 vddp 0 blerf8_read_latch
Xrl13 low rle rleb low rq13 vddp 0 blerf8_read_latch
Xrl14 low rle rleb low rq14 vddp 0 blerf8_read_latch
Xrl15 low rle rleb low rq15 vddp 0 blerf8_read_latch
Xrle_wire rle 0 cparasitic c=12.8f
Xrleb_wire rleb 0 cparasitic c=12.8f

.save v(bench) v(clk) v(wlck) v(le) v(leb) v(pchb) v(rle) v(rleb) v(wl0) v(wl1)
.tran 10p 10n

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = -100
meas tran reached find v(bench) at=9.9e-09
if reached = -100
  echo "Error: the run ended early"
  quit 1
end

let half = rail / 2
let low_level = 0.1 * rail
let high_level = 0.9 * rail
let wlck_rise = sentinel
let le_fall = sentinel
let pchb_rise = sentinel
let rle_rise = sentinel
let wl_rise = sentinel
let wl_fall = sentinel
let rle_fall = sentinel
let rleb_rise = sentinel
let pchb_fall = sentinel
let le_rise = sentinel
let spurious = sentinel

* Time the rising edge from the CLK pin
meas tran wlck_rise trig v(clk) val=$&half rise=1 targ v(wlck) val=$&half rise=1
meas tran le_fall trig v(clk) val=$&half rise=1 targ v(le) val=$&half fall=1
meas tran pchb_rise trig v(clk) val=$&half rise=1 targ v(pchb) val=$&half rise=1
meas tran rle_rise trig v(clk) val=$&half rise=1 targ v(rle) val=$&half rise=1
meas tran wl_rise trig v(clk) val=$&half rise=1 targ v(wl0) val=$&high_level rise=1

* Time the falling edge from the CLK pin
meas tran wl_fall trig v(clk) val=$&half fall=1 targ v(wl0) val=$&low_level fall=1
meas tran rle_fall trig v(clk) val=$&half fall=1 targ v(rle) val=$&half fall=1
meas tran rleb_rise trig v(clk) val=$&half fall=1 targ v(rleb) val=$&half rise=1
meas tran pchb_fall trig v(clk) val=$&half fall=1 targ v(pchb) val=$&half fall=1
meas tran le_rise trig v(clk) val=$&half fall=1 targ v(le) val=$&half rise=1
meas tran spurious max v(wl1) from=0 to=10e-9
if wlck_rise = sentinel or le_fall = sentinel or pchb_rise = sentinel or rle_rise = sentinel or wl_rise = sentinel or wl_fall = sentinel or rle_fall = sentinel or rleb_rise = sentinel or pchb_fall = sentinel or le_rise = sentinel or spurious = sentinel
  echo "Error: clock bench measure missing"
  quit 1
end

* Report delays and the margin of the delayed clock
let clk_to_wlck_ns = wlck_rise * 1e9
let clk_to_le_ns = le_fall * 1e9
let clk_to_pchb_ns = pchb_rise * 1e9
let clk_to_wl_ns = wl_rise * 1e9
let closed = max(max(wl_fall, rle_fall), rleb_rise)
let opened = min(pchb_fall, le_rise)
let delayed_margin_ns = (opened - closed) * 1e9
let precharge_gap_ns = (wl_rise - pchb_rise) * 1e9
echo "clk_to_wlck_ns = $&clk_to_wlck_ns"
echo "clk_to_le_ns = $&clk_to_le_ns"
echo "clk_to_pchb_ns = $&clk_to_pchb_ns"
echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "precharge_gap_ns = $&precharge_gap_ns"
echo "delayed_margin_ns = $&delayed_margin_ns"
if delayed_margin_ns < 0 or precharge_gap_ns < 0 or spurious > low_level
  echo "clock_pass = 0"
  echo "Error: clock order violated"
  quit 1
end
echo "clock_pass = 1"
.endc
.end
