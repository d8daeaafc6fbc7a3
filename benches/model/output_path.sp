* Read latch, route and RD clamp gate into the output load, the model's read stage

.include header.spice
.include netlist.spice
.include stdcells.spice
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Vbench bench 0 {vdd}

* Read latch clock, open 0 to 5 ns and from 10 ns
Vrleb rleb_in 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)

* Sense outputs, A stays low then reads a 1 after the latch opens, B holds a 1 then precharges low
* The bitline falls through the sense trip in about 0.4 ns, so the stand-in sense is fed a 0.4 ns ramp.
Vsensea sensea_in 0 PWL(0 {vdd} 10.3n {vdd} 10.7n 0)
Vsenseb senseb_in 0 PWL(0 0 6n 0 6.4n {vdd})
Vlow low_in 0 0

* Drivers, kit cells in the place of the clock's last stages and the column's sense inverter
Xdrvrleb rleb rleb_in vddp 0 sg13g2_buf_4
Xdrvrle rle rleb vddp 0 sg13g2_inv_4
Xsensea rdoa sensea_in vddp 0 sg13g2_inv_1
Xsenseb rdob senseb_in vddp 0 sg13g2_inv_1
Xdrvhoff hoff low_in bench 0 sg13g2_buf_1
Xdrvclamp clamp low_in bench 0 sg13g2_buf_1

* Header awake
Xheader hoff vdd vddp 0 blerf8_header

* Other 14 read latches on the latch clocks
Xrlen 0 rle 0 0 sg13_lv_nmos w=7u l=0.13u ng=4
Xrlep vddp rle vddp vddp sg13_lv_pmos w=4.2u l=0.13u ng=4
Xrlebp vddp rleb vddp vddp sg13_lv_pmos w=14u l=0.13u ng=8
Xrlebn 0 rleb 0 0 sg13_lv_nmos w=2.1u l=0.13u ng=4
Xrle_wire rle 0 cparasitic c=12.8f
Xrleb_wire rleb 0 cparasitic c=12.8f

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

.save v(bench) v(rle) v(rdoa) v(rdob) v(rda) v(rdb)

.tran 10p 13e-9

.control
run
let sentinel = -1

* Fail on a run that stopped early
let reached = sentinel
meas tran reached find v(bench) at=12.5e-9
if reached = sentinel
  echo "Error: the run ended early"
  quit 1
end

* Check the levels before the second opening
let half = rail / 2
let high_level = 0.9 * rail
let low_level = 0.1 * rail
let a_before = sentinel
let b_before = sentinel
meas tran a_before find v(rda) at=9.5e-9
meas tran b_before find v(rdb) at=9.5e-9
if a_before = sentinel or b_before = sentinel
  echo "Error: output path level missing"
  quit 1
end
if a_before > low_level or b_before < high_level
  echo "Error: the read latches did not hold their first values"
  quit 1
end

* Time A from its sense output and B from the latch clock, to 50% and to departure
let rise = sentinel
let rise_depart = sentinel
let fall = sentinel
let fall_depart = sentinel
meas tran rise trig v(rdoa) val=$&half rise=1 td=9e-9 targ v(rda) val=$&half rise=1 td=9e-9
meas tran rise_depart trig v(rdoa) val=$&half rise=1 td=9e-9 targ v(rda) val=$&low_level rise=1 td=9e-9
meas tran fall trig v(rle) val=$&half rise=1 td=9e-9 targ v(rdb) val=$&half fall=1 td=9e-9
meas tran fall_depart trig v(rle) val=$&half rise=1 td=9e-9 targ v(rdb) val=$&high_level fall=1 td=9e-9
if rise = sentinel or rise_depart = sentinel or fall = sentinel or fall_depart = sentinel
  echo "Error: output path measure missing"
  quit 1
end
let rdo_rd_ns = rise * 1e9
let rdo_rd_depart_ns = rise_depart * 1e9
let rle_rd_ns = fall * 1e9
let rle_rd_depart_ns = fall_depart * 1e9
echo "rdo_rd_ns = $&rdo_rd_ns"
echo "rdo_rd_depart_ns = $&rdo_rd_depart_ns"
echo "rle_rd_ns = $&rle_rd_ns"
echo "rle_rd_depart_ns = $&rle_rd_depart_ns"
.endc
.end
