* Read latch pass, hold and clamp

.include $ROOT/cells/blerf8_clock.spice
.include $ROOT/cells/blerf8_read_latch.spice
.csparam rail={vdd}

* Supplies, VDDP collapses at 40 ns as the header turns off
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Vperiphery periphery 0 PWL(0 {vdd} 40e-9 {vdd} 42e-9 0)
Rvddp periphery vddp 2
Cvddp vddp 0 20p
Vbench bench 0 {vdd}

* Stimulus, data moves in both phases
Vclk clk_in 0 PULSE(0 {vdd} 2e-9 0.1n 0.1n 4.9e-9 10e-9)
Vd d_in 0 PWL(0 0 3e-9 0 3.1e-9 {vdd} 8e-9 {vdd} 8.1e-9 0 10e-9 0 10.1e-9 {vdd} 13e-9 {vdd} 13.1e-9 0 18e-9 0 18.1e-9 {vdd})
Vclamp clamp_in 0 PWL(0 0 30e-9 0 30.1e-9 {vdd})
Vhigh high_in 0 {vdd}

* Drivers on the bench supply
Xdrvc clk clk_in bench 0 sg13g2_buf_4
Xdrvd d d_in bench 0 sg13g2_buf_1
Xdrvclamp clamp clamp_in bench 0 sg13g2_buf_1
Xdrvh high high_in bench 0 sg13g2_buf_1

* Clock with the read enable latched high
Xclock clk high wlck le leb pchb rle rleb vddp 0 blerf8_clock
Xle_wire le 0 cparasitic c=40f
Xleb_wire leb 0 cparasitic c=40f

* Latch under test and 15 more as clock load
Xlatch d rle rleb clamp q vddp 0 blerf8_read_latch
Xrl1 0 rle rleb clamp rq1 vddp 0 blerf8_read_latch
Xrl2 0 rle rleb clamp rq2 vddp 0 blerf8_read_latch
Xrl3 0 rle rleb clamp rq3 vddp 0 blerf8_read_latch
Xrl4 0 rle rleb clamp rq4 vddp 0 blerf8_read_latch
Xrl5 0 rle rleb clamp rq5 vddp 0 blerf8_read_latch
Xrl6 0 rle rleb clamp rq6 vddp 0 blerf8_read_latch
Xrl7 0 rle rleb clamp rq7 vddp 0 blerf8_read_latch
Xrl8 0 rle rleb clamp rq8 vddp 0 blerf8_read_latch
Xrl9 0 rle rleb clamp rq9 vddp 0 blerf8_read_latch
Xrl10 0 rle rleb clamp rq10 vddp 0 blerf8_read_latch
Xrl11 0 rle rleb clamp rq11 vddp 0 blerf8_read_latch
Xrl12 0 rle rleb clamp rq12 vddp 0 blerf8_read_latch
Xrl13 0 rle rleb clamp rq13 vddp 0 blerf8_read_latch
Xrl14 0 rle rleb clamp rq14 vddp 0 blerf8_read_latch
Xrl15 0 rle rleb clamp rq15 vddp 0 blerf8_read_latch
Xrle_wire rle 0 cparasitic c=12.8f
Xrleb_wire rleb 0 cparasitic c=12.8f

* Route to the clamp gate, the gate and its load
Xroute q 0 cparasitic c=40f
Xclampgate rd 0 q vdd 0 sg13g2_nor2b_1
Xrd_wire rd 0 cparasitic c=20f
Xrd_load rd_load rd bench 0 sg13g2_inv_1

.save v(bench) v(d) v(rle) v(q) v(rd) v(vddp)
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
let low_level = 0.1 * rail
let pass_rise = sentinel
let pass_fall = sentinel
let gate_rise = sentinel
let held = sentinel
let closed_low = sentinel
let clamped_peak = sentinel

* Time the transparent path into the route and the clamp gate
meas tran pass_rise trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran pass_fall trig v(d) val=$&half fall=2 targ v(q) val=$&half fall=1
meas tran gate_rise trig v(q) val=$&half rise=1 targ v(rd) val=$&half rise=1

* Check that the closed latch ignores its input
meas tran held min v(q) from=8.5e-9 to=11.9e-9
meas tran closed_low max v(q) from=18.5e-9 to=21.9e-9

* Check the clamp, also with VDDP collapsed
meas tran clamped_peak max v(q) from=33e-9 to=60e-9
if pass_rise = sentinel or pass_fall = sentinel or gate_rise = sentinel or held = sentinel or closed_low = sentinel or clamped_peak = sentinel
  echo "Error: read latch measure missing"
  quit 1
end

* Report
let d_to_q_ns = max(pass_rise, pass_fall) * 1e9
let q_to_rd_ns = gate_rise * 1e9
let clamped_mv = clamped_peak * 1000
let errors = 0
if held < rail - low_level
  let errors = errors + 1
  echo "closed latch lost a 1"
end
if closed_low > low_level
  let errors = errors + 1
  echo "closed latch lost a 0"
end
if clamped_peak > low_level
  let errors = errors + 1
  echo "clamp did not hold Q low"
end
echo "d_to_q_ns = $&d_to_q_ns"
echo "q_to_rd_ns = $&q_to_rd_ns"
echo "clamped_mv = $&clamped_mv"
echo "read_latch_errors = $&errors"
if errors > 0
  echo "Error: read latch failed"
  quit 1
end
.endc
.end
