* Wordline driver rise, fall and clamp

.include $ROOT/cells/blerf8_decoder.spice
.include $ROOT/cells/blerf8_wordline_driver.spice
.csparam rail={vdd}

* Supplies, VDDP collapses at 30 ns as the header turns off
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Vperiphery periphery 0 PWL(0 {vdd} 30e-9 {vdd} 32e-9 0)
Rvddp periphery vddp 2
Cvddp vddp 0 20p
Vbench bench 0 {vdd}

* Stimulus, two clock pulses then the clamp while asleep
Vg g_in 0 PWL(0 0 2e-9 0 2.1e-9 {vdd} 7e-9 {vdd} 7.1e-9 0 12e-9 0 12.1e-9 {vdd} 17e-9 {vdd} 17.1e-9 0)
Voff off_in 0 PWL(0 0 20e-9 0 20.1e-9 {vdd})
Vhigh high_in 0 {vdd}

* Drivers on the bench supply
Xdrvg g g_in bench 0 sg13g2_buf_4
Xdrvoff wloff off_in bench 0 sg13g2_buf_1
Xdrvh high high_in bench 0 sg13g2_buf_1

* Last decoder stages for a write row and a read row
Xrow0 high high g wlb0 vddp 0 blerf8_decoder_row
Xrow1 high high g wlb1 vddp 0 blerf8_decoder_row

* Drivers under test, the idle lines held by their own row gates
Xwld wlb0 wlb1 vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ wwl rwl wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wloff vddp 0 blerf8_wordline_driver

* Write wordline load of 32 access gates and 64 um of wire
Xwwl_gates 0 wwl 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
Xwwl_wire wwl 0 cparasitic c=12.8f

* Read wordline load of 16 read stack gates and 64 um of wire
Xrwl_gates 0 rwl 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
Xrwl_wire rwl 0 cparasitic c=12.8f

.save v(bench) v(g) v(wwl) v(rwl) v(vddp) v(wloff)
.tran 20p 60e-9

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = -100
meas tran reached find v(bench) at=5.94e-08
if reached = -100
  echo "Error: the run ended early"
  quit 1
end

let half = rail / 2
let high_level = 0.9 * rail
let low_level = 0.1 * rail
let wwl_rise = sentinel
let wwl_fall = sentinel
let rwl_rise = sentinel
let rwl_fall = sentinel
let clamped_peak = sentinel
let clamped_read = sentinel

* Time both lines from the gated clock
meas tran wwl_rise trig v(g) val=$&half rise=1 targ v(wwl) val=$&high_level rise=1
meas tran wwl_fall trig v(g) val=$&half fall=1 targ v(wwl) val=$&low_level fall=1
meas tran rwl_rise trig v(g) val=$&half rise=1 targ v(rwl) val=$&high_level rise=1
meas tran rwl_fall trig v(g) val=$&half fall=1 targ v(rwl) val=$&low_level fall=1

* Watch the lines while clamped and collapsing
meas tran clamped_peak max v(wwl) from=21e-9 to=60e-9
meas tran clamped_read max v(rwl) from=21e-9 to=60e-9
if wwl_rise = sentinel or wwl_fall = sentinel or rwl_rise = sentinel or rwl_fall = sentinel or clamped_peak = sentinel or clamped_read = sentinel
  echo "Error: wordline driver measure missing"
  quit 1
end

* Report
let wwl_rise_ns = wwl_rise * 1e9
let wwl_fall_ns = wwl_fall * 1e9
let rwl_rise_ns = rwl_rise * 1e9
let rwl_fall_ns = rwl_fall * 1e9
let clamped_mv = max(clamped_peak, clamped_read) * 1000
echo "wwl_rise_ns = $&wwl_rise_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "clamped_mv = $&clamped_mv"
if clamped_mv > 100
  echo "Error: clamped wordline rose above 100 mV"
  quit 1
end
.endc
.end
