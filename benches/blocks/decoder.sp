* Row decoder walk through all addresses

.include $ROOT/cells/blerf8_decoder.spice
.include $ROOT/cells/blerf8_wordline_driver.spice
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rvddp supply vddp 2
Cvddp vddp 0 20p
Vbench bench 0 {vdd}

* Stimulus, a binary count that moves in the clock low phase
Vck ck_in 0 PULSE(0 {vdd} 2e-9 0.1n 0.1n 2.4e-9 5e-9)
Va0 a0_in 0 PULSE(0 {vdd} 4.5e-9 0.1n 0.1n 4.9e-9 10e-9)
Va1 a1_in 0 PULSE(0 {vdd} 9.5e-9 0.1n 0.1n 9.9e-9 20e-9)
Va2 a2_in 0 PULSE(0 {vdd} 19.5e-9 0.1n 0.1n 19.9e-9 40e-9)
Va3 a3_in 0 PULSE(0 {vdd} 39.5e-9 0.1n 0.1n 39.9e-9 80e-9)
Vhigh high_in 0 {vdd}

* Drivers on the bench supply, complements as the latch QB outputs would give them
Xdrvck ck ck_in bench 0 sg13g2_buf_4
Xdrva0 a0 a0_in bench 0 sg13g2_buf_1
Xdrva1 a1 a1_in bench 0 sg13g2_buf_1
Xdrva2 a2 a2_in bench 0 sg13g2_buf_1
Xdrva3 a3 a3_in bench 0 sg13g2_buf_1
Xdrvb0 a0b a0_in bench 0 sg13g2_inv_1
Xdrvb1 a1b a1_in bench 0 sg13g2_inv_1
Xdrvb2 a2b a2_in bench 0 sg13g2_inv_1
Xdrvb3 a3b a3_in bench 0 sg13g2_inv_1
Xdrven en high_in bench 0 sg13g2_buf_1
Xdrvwle wleq high_in bench 0 sg13g2_buf_1

* Decoder under test, wordline drivers and wordline loads
Xdec a0 a1 a2 a3 a0b a1b a2b a3b ck en wleq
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

.save v(bench) v(ck) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 20p 82e-9

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = -100
meas tran reached find v(bench) at=8.118e-08
if reached = -100
  echo "Error: the run ended early"
  quit 1
end

let half = rail / 2
let high_level = 0.9 * rail
let low_level = 0.1 * rail
let errors = 0
let slowest = 0

* Check each row in its own cycle and outside it
let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl0) from=1.5e-9 to=6.5e-9
meas tran delay trig v(ck) val=$&half rise=1 targ v(wl0) val=$&high_level rise=1
meas tran after max v(wl0) from=6.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 0"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 0 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl1) from=6.5e-9 to=11.5e-9
meas tran delay trig v(ck) val=$&half rise=2 targ v(wl1) val=$&high_level rise=1
meas tran before max v(wl1) from=0 to=6.5e-9
meas tran after max v(wl1) from=11.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 1"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 1 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl2) from=11.5e-9 to=16.5e-9
meas tran delay trig v(ck) val=$&half rise=3 targ v(wl2) val=$&high_level rise=1
meas tran before max v(wl2) from=0 to=11.5e-9
meas tran after max v(wl2) from=16.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 2"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 2 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl3) from=16.5e-9 to=21.5e-9
meas tran delay trig v(ck) val=$&half rise=4 targ v(wl3) val=$&high_level rise=1
meas tran before max v(wl3) from=0 to=16.5e-9
meas tran after max v(wl3) from=21.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 3"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 3 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl4) from=21.5e-9 to=26.5e-9
meas tran delay trig v(ck) val=$&half rise=5 targ v(wl4) val=$&high_level rise=1
meas tran before max v(wl4) from=0 to=21.5e-9
meas tran after max v(wl4) from=26.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 4"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 4 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl5) from=26.5e-9 to=31.5e-9
meas tran delay trig v(ck) val=$&half rise=6 targ v(wl5) val=$&high_level rise=1
meas tran before max v(wl5) from=0 to=26.5e-9
meas tran after max v(wl5) from=31.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 5"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 5 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl6) from=31.5e-9 to=36.5e-9
meas tran delay trig v(ck) val=$&half rise=7 targ v(wl6) val=$&high_level rise=1
meas tran before max v(wl6) from=0 to=31.5e-9
meas tran after max v(wl6) from=36.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 6"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 6 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl7) from=36.5e-9 to=41.5e-9
meas tran delay trig v(ck) val=$&half rise=8 targ v(wl7) val=$&high_level rise=1
meas tran before max v(wl7) from=0 to=36.5e-9
meas tran after max v(wl7) from=41.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 7"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 7 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl8) from=41.5e-9 to=46.5e-9
meas tran delay trig v(ck) val=$&half rise=9 targ v(wl8) val=$&high_level rise=1
meas tran before max v(wl8) from=0 to=41.5e-9
meas tran after max v(wl8) from=46.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 8"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 8 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl9) from=46.5e-9 to=51.5e-9
meas tran delay trig v(ck) val=$&half rise=10 targ v(wl9) val=$&high_level rise=1
meas tran before max v(wl9) from=0 to=46.5e-9
meas tran after max v(wl9) from=51.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 9"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 9 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl10) from=51.5e-9 to=56.5e-9
meas tran delay trig v(ck) val=$&half rise=11 targ v(wl10) val=$&high_level rise=1
meas tran before max v(wl10) from=0 to=51.5e-9
meas tran after max v(wl10) from=56.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 10"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 10 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl11) from=56.5e-9 to=61.5e-9
meas tran delay trig v(ck) val=$&half rise=12 targ v(wl11) val=$&high_level rise=1
meas tran before max v(wl11) from=0 to=56.5e-9
meas tran after max v(wl11) from=61.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 11"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 11 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl12) from=61.5e-9 to=66.5e-9
meas tran delay trig v(ck) val=$&half rise=13 targ v(wl12) val=$&high_level rise=1
meas tran before max v(wl12) from=0 to=61.5e-9
meas tran after max v(wl12) from=66.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 12"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 12 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl13) from=66.5e-9 to=71.5e-9
meas tran delay trig v(ck) val=$&half rise=14 targ v(wl13) val=$&high_level rise=1
meas tran before max v(wl13) from=0 to=66.5e-9
meas tran after max v(wl13) from=71.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 13"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 13 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl14) from=71.5e-9 to=76.5e-9
meas tran delay trig v(ck) val=$&half rise=15 targ v(wl14) val=$&high_level rise=1
meas tran before max v(wl14) from=0 to=71.5e-9
meas tran after max v(wl14) from=76.5e-9 to=82e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 14"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 14 decoded wrongly"
end
let slowest = max(slowest, delay)

let own = sentinel
let delay = sentinel
let before = 0
let after = 0
meas tran own max v(wl15) from=76.5e-9 to=81.5e-9
meas tran delay trig v(ck) val=$&half rise=16 targ v(wl15) val=$&high_level rise=1
meas tran before max v(wl15) from=0 to=76.5e-9
if own = sentinel or delay = sentinel
  echo "Error: decoder measure missing on row 15"
  quit 1
end
if own < high_level or before > low_level or after > low_level
  let errors = errors + 1
  echo "row 15 decoded wrongly"
end
let slowest = max(slowest, delay)

* Report
let ck_to_wl_ns = slowest * 1e9
echo "ck_to_wl_ns = $&ck_to_wl_ns"
echo "decode_errors = $&errors"
if errors > 0
  echo "Error: decoder selected a wrong row"
  quit 1
end
.endc
.end
