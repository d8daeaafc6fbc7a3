* Header leakage, turn-on and droop

.include $ROOT/cells/blerf8_header.spice
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Vbench bench 0 {vdd}

* Stimulus, asleep from a collapsed VDDP, header on at 40 ns
Vhoff hoff_in 0 PWL(0 {vdd} 40e-9 {vdd} 40.1e-9 0)
Xdrvhoff hoff hoff_in bench 0 sg13g2_buf_1

* Header under test
Xheader hoff vdd vddp 0 blerf8_header

* Periphery load, its wiring and gates and a current pulse of 0.9 pC at each clock edge from 60 ns
Xperiphery_cap vddp 0 cparasitic c=2p
Rperiphery_leak vddp 0 100k
Iedges vddp 0 PULSE(0 6m 60e-9 100p 100p 50p 5e-9)
Iaverage vddp 0 PWL(0 0 60e-9 0 60.1e-9 0.2m)

.ic v(vddp)=0
.save v(bench) v(hoff) v(vdd) v(vddp) i(Vsupply)

* End off the 20 ps grid, since a stop time of a whole number of steps left a last step
* of 2e-23 s and ngspice stopped there with "Timestep too small"
.tran 20p 98.01e-9

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = sentinel
meas tran reached find v(bench) at=97e-9
if reached = sentinel
  echo "Error: the run ended early"
  quit 1
end

let half = rail / 2
let leak = sentinel
let ready = sentinel
let sag = sentinel
let droop = sentinel
let settled = sentinel

* Measure the supply current while asleep
meas tran leak avg i(Vsupply) from=20e-9 to=38e-9
meas tran settled find v(vdd) at=38e-9

* Time the turn-on and the in-rush sag on VDD
let target = 0.95 * settled
meas tran ready trig v(hoff) val=$&half fall=1 targ v(vddp) val=$&target rise=1
meas tran sag min v(vdd) from=40e-9 to=60e-9

* Measure the droop under the clock edge load
meas tran droop min v(vddp) from=60e-9 to=98e-9
if leak = sentinel or ready = sentinel or sag = sentinel or droop = sentinel or settled = sentinel
  echo "Error: header bench measure missing"
  quit 1
end

* Report
let header_off_ua = -leak * 1e6
let turn_on_ns = ready * 1e9
let inrush_sag_pct = (settled - sag) / settled * 100
let vddp_droop_pct = (settled - droop) / settled * 100
echo "header_off_ua = $&header_off_ua"
echo "turn_on_ns = $&turn_on_ns"
echo "inrush_sag_pct = $&inrush_sag_pct"
echo "vddp_droop_pct = $&vddp_droop_pct"
if turn_on_ns > 10 or inrush_sag_pct > 5 or vddp_droop_pct > 5
  echo "header_pass = 0"
  echo "Error: header misses its turn-on, in-rush or droop target"
  quit 1
end
echo "header_pass = 1"
.endc
.end
