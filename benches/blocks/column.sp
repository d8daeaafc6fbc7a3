* blerf8 column write and read back

.include $ROOT/cells/blerf8_column.spice
.include $ROOT/cells/blerf8_footer.spice

* Supplies through the package model
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Rvddp supply vddp 2
Cvddp vddp 0 20p
Vbench bench 0 {vdd}

* Stimulus, one 10 ns cycle each: write 1, read, write 0, read
Vd d_in 0 PWL(0 0 2.3n 0 2.4n {vdd} 22.3n {vdd} 22.4n 0)
Vwwl wwl_in 0 PWL(0 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0 27n 0 27.1n {vdd} 32n {vdd} 32.1n 0)
Vrwl rwl_in 0 PWL(0 0 17n 0 17.1n {vdd} 22n {vdd} 22.1n 0 37n 0 37.1n {vdd} 42n {vdd} 42.1n 0)
Vpchb pchb_in 0 PULSE(0 {vdd} 7n 0.1n 0.1n 5.2n 10n)

* Drivers on the bench supply
Xdrvd d d_in bench 0 sg13g2_buf_1
Xdrvw wwl3 wwl_in bench 0 sg13g2_buf_4
Xdrvr rwl3 rwl_in bench 0 sg13g2_buf_4
Xdrvp pchb pchb_in bench 0 sg13g2_buf_4

* Column, footer awake, read latch input as load
Xcol 0 0 0 wwl3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl3 0 0 0 0 0 0 0 0 0 0 0 0 pchb d rdo vdd vddp vssa 0 blerf8_column
Xfoot 0 vdd vssa 0 blerf8_footer
Xload rdo_load rdo bench 0 sg13g2_inv_1
Xwrdo rdo 0 cparasitic c=2f

* Start with the cell under test at 0 and the rest of the column at 1
.ic v(xcol.x3.q)=0 v(xcol.x3.qb)={vdd} v(xcol.x0.q)={vdd} v(xcol.x0.qb)=0 v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0 v(xcol.x2.q)={vdd} v(xcol.x2.qb)=0 v(xcol.x4.q)={vdd} v(xcol.x4.qb)=0 v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0 v(xcol.x6.q)={vdd} v(xcol.x6.qb)=0 v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0 v(xcol.x8.q)={vdd} v(xcol.x8.qb)=0 v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0 v(xcol.x10.q)={vdd} v(xcol.x10.qb)=0 v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0 v(xcol.x12.q)={vdd} v(xcol.x12.qb)=0 v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0 v(xcol.x14.q)={vdd} v(xcol.x14.qb)=0 v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0

.save v(bench) v(vdd) v(rwl3) v(rdo) v(xcol.x3.q) v(xcol.x3.qb) v(xcol.rbl) v(vssa)
.tran 10p 43n

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = -100
meas tran reached find v(bench) at=4.257e-08
if reached = -100
  echo "Error: the run ended early"
  quit 1
end

let errors = 0
let rail = sentinel
let q1 = sentinel
let r1 = sentinel
let q0 = sentinel
let r0 = sentinel

* Sample the cell after each write and RDO at the end of each read
meas tran rail find v(vdd) at=1n
meas tran q1 find v(xcol.x3.q) at=11.9n
meas tran r1 find v(rdo) at=21.8n
meas tran q0 find v(xcol.x3.q) at=31.9n
meas tran r0 find v(rdo) at=41.8n
if rail = sentinel or q1 = sentinel or r1 = sentinel or q0 = sentinel or r0 = sentinel
  echo "Error: column bench measure missing"
  quit 1
end
let half = rail / 2

* Count wrong levels
if q1 < half
  let errors = errors + 1
end
if r1 < half
  let errors = errors + 1
end
if q0 > half
  let errors = errors + 1
end
if r0 > half
  let errors = errors + 1
end
echo "column_errors = $&errors"

* Time the read of a 1 from RWL to RDO
let rwl_up = sentinel
let rdo_up = sentinel
meas tran rwl_up when v(rwl3)=$&half rise=1 from=16n
meas tran rdo_up when v(rdo)=$&half rise=1 from=16n
if rwl_up = sentinel or rdo_up = sentinel
  echo "Error: column bench read timing missing"
  quit 1
end
let sense_ns = (rdo_up - rwl_up) * 1e9
echo "sense_ns = $&sense_ns"

* Report the array rail
let vssa_peak = sentinel
meas tran vssa_peak max v(vssa) from=2n to=43n
if vssa_peak = sentinel
  echo "Error: column bench rail measure missing"
  quit 1
end
let vssa_mv = vssa_peak * 1000
echo "vssa_peak_mv = $&vssa_mv"
.endc
.end
