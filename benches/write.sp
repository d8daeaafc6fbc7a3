* blerf8 write time

.include $ROOT/cells/blerf8_column.spice
.include $ROOT/cells/blerf8_footer.spice
.include $ROOT/cells/blerf8_wordline_driver.spice

* Supplies through the package model
Vsupply supply 0 {vdd}
Rvdd supply vdd 2
Cvdd vdd 0 20p
Rvddp supply vddp 2
Cvddp vddp 0 20p
Vbench bench 0 {vdd}

* Write 1 then 0 into word 0, data from the delayed clock, wordline in the high phase
Vd d_in 0 PWL(0 0 0.3n 0 0.4n {vdd} 10.3n {vdd} 10.4n 0)
Vwlb wlb_in 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd})
Vpchb pchb_in 0 PULSE(0 {vdd} 5n 0.1n 0.1n 5.2n 10n)

* Drivers on the bench supply, WLB as from the last decoder stage
Xdrvd d d_in bench 0 sg13g2_buf_1
Xdrvw wlb0 wlb_in bench 0 sg13g2_buf_1
Xdrvp pchb pchb_in bench 0 sg13g2_buf_4

* Wordline driver awake, word 0 selected
Xwld wlb0 vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 0 vddp 0 blerf8_wordline_driver

* Rest of the row on WWL0
XMLA0 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 1
XMLB0 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 1
XwL0 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 1
XMLA1 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 2
XMLB1 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 2
XwL1 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 2
XMLA2 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 3
XMLB2 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 3
XwL2 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 3
XMLA3 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 4
XMLB3 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 4
XwL3 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 4
XMLA4 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 5
XMLB4 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 5
XwL4 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 5
XMLA5 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 6
XMLB5 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 6
XwL5 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 6
XMLA6 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 7
XMLB6 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 7
XwL6 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 7
XMLA7 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 8
XMLB7 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 8
XwL7 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 8
XMLA8 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 9
XMLB8 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 9
XwL8 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 9
XMLA9 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 10
XMLB9 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 10
XwL9 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 10
XMLA10 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 11
XMLB10 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 11
XwL10 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 11
XMLA11 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 12
XMLB11 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 12
XwL11 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 12
XMLA12 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 13
XMLB12 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 13
XwL12 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 13
XMLA13 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 14
XMLB13 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 14
XwL13 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 14
XMLA14 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 15
XMLB14 vddp wwl0 vddp 0 sg13_lv_nmos w=0.3u l=0.13u $ access gate, column 15
XwL14 wwl0 0 cparasitic c=3.2f $ 16 um of wordline, column 15

* Column under test, footer awake
Xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb d rdo vdd vddp vssa 0 blerf8_column
Xfoot 0 vdd vssa 0 blerf8_footer
Xload rdo_load rdo bench 0 sg13g2_inv_1

* Word 0 starts at 0, the rest of the column alternates
.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd} v(xcol.x1.q)={vdd*1} v(xcol.x1.qb)={vdd*0} v(xcol.x2.q)={vdd*0} v(xcol.x2.qb)={vdd*1} v(xcol.x3.q)={vdd*1} v(xcol.x3.qb)={vdd*0} v(xcol.x4.q)={vdd*0} v(xcol.x4.qb)={vdd*1} v(xcol.x5.q)={vdd*1} v(xcol.x5.qb)={vdd*0} v(xcol.x6.q)={vdd*0} v(xcol.x6.qb)={vdd*1} v(xcol.x7.q)={vdd*1} v(xcol.x7.qb)={vdd*0} v(xcol.x8.q)={vdd*0} v(xcol.x8.qb)={vdd*1} v(xcol.x9.q)={vdd*1} v(xcol.x9.qb)={vdd*0} v(xcol.x10.q)={vdd*0} v(xcol.x10.qb)={vdd*1} v(xcol.x11.q)={vdd*1} v(xcol.x11.qb)={vdd*0} v(xcol.x12.q)={vdd*0} v(xcol.x12.qb)={vdd*1} v(xcol.x13.q)={vdd*1} v(xcol.x13.qb)={vdd*0} v(xcol.x14.q)={vdd*0} v(xcol.x14.qb)={vdd*1} v(xcol.x15.q)={vdd*1} v(xcol.x15.qb)={vdd*0}

.save v(bench) v(vdd) v(wwl0) v(xcol.x0.q) v(xcol.x0.qb)
* A 20 ps step moves no figure by 1% against 5 ps at sf and runs 2.6 times faster
.tran 20p 20.5n

.control
run
* Report the solver's CPU time for the run-time table
rusage time
let sentinel = -1

* Fail on a run that stopped early
let reached = -100
meas tran reached find v(bench) at=2.03e-08
if reached = -100
  echo "Error: the run ended early"
  quit 1
end

let rail = sentinel
meas tran rail find v(vdd) at=0.2n
if rail = sentinel
  echo "Error: write bench supply measure missing"
  quit 1
end
let half = rail / 2
let split = v(xcol.x0.q) - v(xcol.x0.qb)

* Time each flip from WWL at 50 percent
let wl_up1 = sentinel
let wl_up2 = sentinel
let flip_up = sentinel
let flip_down = sentinel
meas tran wl_up1 when v(wwl0)=$&half rise=1
meas tran wl_up2 when v(wwl0)=$&half rise=2
meas tran flip_up when split=0 rise=1 from=5n
meas tran flip_down when split=0 fall=1 from=15n
if wl_up1 = sentinel or wl_up2 = sentinel or flip_up = sentinel or flip_down = sentinel
  echo "Error: write bench flip measure missing"
  quit 1
end
let rise_ns = (flip_up - wl_up1) * 1e9
let fall_ns = (flip_down - wl_up2) * 1e9
let flip_ns = rise_ns
if fall_ns > rise_ns
  let flip_ns = fall_ns
end
echo "flip_rise_ns = $&rise_ns"
echo "flip_fall_ns = $&fall_ns"
echo "flip_ns = $&flip_ns"
.endc
.end
