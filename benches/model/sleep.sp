* Sleep current of the array, the header and the sequencer
.include header.spice
.include netlist.spice
.include stdcells.spice
.csparam rail={vdd}

* Each part on its own supply through 2 ohm with 20 pF, drivers and loads on the bench supply
Vsupply_array supply_array 0 {vdd}
Rsupply_array supply_array vdd_array 2
Cdecouple_array vdd_array 0 20p
Vsupply_header supply_header 0 {vdd}
Rsupply_header supply_header vdd_header 2
Cdecouple_header vdd_header 0 20p
Vsupply_sequencer supply_sequencer 0 {vdd}
Rsupply_sequencer supply_sequencer vdd_sequencer 2
Cdecouple_sequencer vdd_sequencer 0 20p
Vbench bench 0 {vdd}
Vhigh high_source 0 {vdd}

* Array asleep with every wordline, PCHB and D at 0 and the periphery collapsed to 0 V
Xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo0 vdd_array 0 vssa 0 blerf8_column
Xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo1 vdd_array 0 vssa 0 blerf8_column
Xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo2 vdd_array 0 vssa 0 blerf8_column
Xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo3 vdd_array 0 vssa 0 blerf8_column
Xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo4 vdd_array 0 vssa 0 blerf8_column
Xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo5 vdd_array 0 vssa 0 blerf8_column
Xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo6 vdd_array 0 vssa 0 blerf8_column
Xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo7 vdd_array 0 vssa 0 blerf8_column
Xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo8 vdd_array 0 vssa 0 blerf8_column
Xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo9 vdd_array 0 vssa 0 blerf8_column
Xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo10 vdd_array 0 vssa 0 blerf8_column
Xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo11 vdd_array 0 vssa 0 blerf8_column
Xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo12 vdd_array 0 vssa 0 blerf8_column
Xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo13 vdd_array 0 vssa 0 blerf8_column
Xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo14 vdd_array 0 vssa 0 blerf8_column
Xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rdo15 vdd_array 0 vssa 0 blerf8_column

* Footer with the bypass open
Xbiason_driver biason high_source bench 0 sg13g2_buf_1
Xfooter biason vdd_array vssa 0 blerf8_footer

* Header off with VDDP held at 0 V
* The collapsed periphery sits at or above 0 V, so the header's current here is an upper bound.
Xhoff_driver hoff high_source bench 0 sg13g2_buf_1
Vvddp vddp 0 0
Xheader hoff vdd_header vddp 0 blerf8_header

* PD high through three clock edges, which flush every flip-flop to its sleep state, then CLK stopped low
Vclk clk_source 0 PULSE(0 {vdd} 1n 0.1n 0.1n 1.9n 4n 3)
Xclk_driver clk clk_source bench 0 sg13g2_buf_4
Xpd_driver pd high_source bench 0 sg13g2_buf_1

* Sequencer with its read data inputs low
Xsequencer clk pd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 ready clamp wle wloff hoff_out biason_out
+ vdd_sequencer 0 blerf8_sequencer

* READY and RD loads
Cload_ready ready 0 20f
Xload_ready ready_load ready bench 0 sg13g2_inv_1
Cload_rd0 rd0 0 20f
Xload_rd0 rd0_load rd0 bench 0 sg13g2_inv_1
Cload_rd1 rd1 0 20f
Xload_rd1 rd1_load rd1 bench 0 sg13g2_inv_1
Cload_rd2 rd2 0 20f
Xload_rd2 rd2_load rd2 bench 0 sg13g2_inv_1
Cload_rd3 rd3 0 20f
Xload_rd3 rd3_load rd3 bench 0 sg13g2_inv_1
Cload_rd4 rd4 0 20f
Xload_rd4 rd4_load rd4 bench 0 sg13g2_inv_1
Cload_rd5 rd5 0 20f
Xload_rd5 rd5_load rd5 bench 0 sg13g2_inv_1
Cload_rd6 rd6 0 20f
Xload_rd6 rd6_load rd6 bench 0 sg13g2_inv_1
Cload_rd7 rd7 0 20f
Xload_rd7 rd7_load rd7 bench 0 sg13g2_inv_1
Cload_rd8 rd8 0 20f
Xload_rd8 rd8_load rd8 bench 0 sg13g2_inv_1
Cload_rd9 rd9 0 20f
Xload_rd9 rd9_load rd9 bench 0 sg13g2_inv_1
Cload_rd10 rd10 0 20f
Xload_rd10 rd10_load rd10 bench 0 sg13g2_inv_1
Cload_rd11 rd11 0 20f
Xload_rd11 rd11_load rd11 bench 0 sg13g2_inv_1
Cload_rd12 rd12 0 20f
Xload_rd12 rd12_load rd12 bench 0 sg13g2_inv_1
Cload_rd13 rd13 0 20f
Xload_rd13 rd13_load rd13 bench 0 sg13g2_inv_1
Cload_rd14 rd14 0 20f
Xload_rd14 rd14_load rd14 bench 0 sg13g2_inv_1
Cload_rd15 rd15 0 20f
Xload_rd15 rd15_load rd15 bench 0 sg13g2_inv_1

* Gates on the sequencer's other outputs, with their sources at the collapsed periphery or at the bench supply
Xclamp_p 0 clamp 0 0 sg13_lv_pmos w=64u l=0.13u ng=32
Xclamp_n 0 clamp 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
Xwire_clamp clamp 0 cparasitic c=42.8f
Xwle_p 0 wle 0 0 sg13_lv_pmos w=0.3u l=0.3u
Xwle_n 0 wle 0 0 sg13_lv_nmos w=0.15u l=0.3u
Xwire_wle wle 0 cparasitic c=30f
Xwloff_n 0 wloff 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
Xwire_wloff wloff 0 cparasitic c=49.2f
Xhoff_p bench hoff_out bench bench sg13_lv_pmos w=0.3u l=0.13u
Xhoff_n 0 hoff_out 0 0 sg13_lv_nmos w=0.15u l=0.13u
Xwire_hoff hoff_out 0 cparasitic c=30f
Xbiason_p bench biason_out bench bench sg13_lv_pmos w=1u l=0.13u
Xbiason_n 0 biason_out 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xwire_biason biason_out 0 cparasitic c=30f

* Start from known node voltages without an operating point
* Each cell holds the checkerboard and VSSA starts at VSS.
.ic v(vdd_array)={vdd} v(vdd_header)={vdd} v(vdd_sequencer)={vdd}
.ic v(xbiason_driver.net1)=0 v(biason)={vdd} v(xhoff_driver.net1)=0 v(hoff)={vdd} v(xheader.hb)=0 v(xheader.hg)={vdd}
.ic v(xcol0.x0_qb)={vdd} v(xcol0.x1_q)={vdd} v(xcol0.x2_qb)={vdd} v(xcol0.x3_q)={vdd} v(xcol0.x4_qb)={vdd} v(xcol0.x5_q)={vdd} v(xcol0.x6_qb)={vdd} v(xcol0.x7_q)={vdd} v(xcol0.x8_qb)={vdd} v(xcol0.x9_q)={vdd} v(xcol0.x10_qb)={vdd} v(xcol0.x11_q)={vdd} v(xcol0.x12_qb)={vdd} v(xcol0.x13_q)={vdd} v(xcol0.x14_qb)={vdd} v(xcol0.x15_q)={vdd}
.ic v(xcol0.x0_q)=0 v(xcol0.x1_qb)=0 v(xcol0.x2_q)=0 v(xcol0.x3_qb)=0 v(xcol0.x4_q)=0 v(xcol0.x5_qb)=0 v(xcol0.x6_q)=0 v(xcol0.x7_qb)=0 v(xcol0.x8_q)=0 v(xcol0.x9_qb)=0 v(xcol0.x10_q)=0 v(xcol0.x11_qb)=0 v(xcol0.x12_q)=0 v(xcol0.x13_qb)=0 v(xcol0.x14_q)=0 v(xcol0.x15_qb)=0
.ic v(xcol1.x0_q)={vdd} v(xcol1.x1_qb)={vdd} v(xcol1.x2_q)={vdd} v(xcol1.x3_qb)={vdd} v(xcol1.x4_q)={vdd} v(xcol1.x5_qb)={vdd} v(xcol1.x6_q)={vdd} v(xcol1.x7_qb)={vdd} v(xcol1.x8_q)={vdd} v(xcol1.x9_qb)={vdd} v(xcol1.x10_q)={vdd} v(xcol1.x11_qb)={vdd} v(xcol1.x12_q)={vdd} v(xcol1.x13_qb)={vdd} v(xcol1.x14_q)={vdd} v(xcol1.x15_qb)={vdd}
.ic v(xcol1.x0_qb)=0 v(xcol1.x1_q)=0 v(xcol1.x2_qb)=0 v(xcol1.x3_q)=0 v(xcol1.x4_qb)=0 v(xcol1.x5_q)=0 v(xcol1.x6_qb)=0 v(xcol1.x7_q)=0 v(xcol1.x8_qb)=0 v(xcol1.x9_q)=0 v(xcol1.x10_qb)=0 v(xcol1.x11_q)=0 v(xcol1.x12_qb)=0 v(xcol1.x13_q)=0 v(xcol1.x14_qb)=0 v(xcol1.x15_q)=0
.ic v(xcol2.x0_qb)={vdd} v(xcol2.x1_q)={vdd} v(xcol2.x2_qb)={vdd} v(xcol2.x3_q)={vdd} v(xcol2.x4_qb)={vdd} v(xcol2.x5_q)={vdd} v(xcol2.x6_qb)={vdd} v(xcol2.x7_q)={vdd} v(xcol2.x8_qb)={vdd} v(xcol2.x9_q)={vdd} v(xcol2.x10_qb)={vdd} v(xcol2.x11_q)={vdd} v(xcol2.x12_qb)={vdd} v(xcol2.x13_q)={vdd} v(xcol2.x14_qb)={vdd} v(xcol2.x15_q)={vdd}
.ic v(xcol2.x0_q)=0 v(xcol2.x1_qb)=0 v(xcol2.x2_q)=0 v(xcol2.x3_qb)=0 v(xcol2.x4_q)=0 v(xcol2.x5_qb)=0 v(xcol2.x6_q)=0 v(xcol2.x7_qb)=0 v(xcol2.x8_q)=0 v(xcol2.x9_qb)=0 v(xcol2.x10_q)=0 v(xcol2.x11_qb)=0 v(xcol2.x12_q)=0 v(xcol2.x13_qb)=0 v(xcol2.x14_q)=0 v(xcol2.x15_qb)=0
.ic v(xcol3.x0_q)={vdd} v(xcol3.x1_qb)={vdd} v(xcol3.x2_q)={vdd} v(xcol3.x3_qb)={vdd} v(xcol3.x4_q)={vdd} v(xcol3.x5_qb)={vdd} v(xcol3.x6_q)={vdd} v(xcol3.x7_qb)={vdd} v(xcol3.x8_q)={vdd} v(xcol3.x9_qb)={vdd} v(xcol3.x10_q)={vdd} v(xcol3.x11_qb)={vdd} v(xcol3.x12_q)={vdd} v(xcol3.x13_qb)={vdd} v(xcol3.x14_q)={vdd} v(xcol3.x15_qb)={vdd}
.ic v(xcol3.x0_qb)=0 v(xcol3.x1_q)=0 v(xcol3.x2_qb)=0 v(xcol3.x3_q)=0 v(xcol3.x4_qb)=0 v(xcol3.x5_q)=0 v(xcol3.x6_qb)=0 v(xcol3.x7_q)=0 v(xcol3.x8_qb)=0 v(xcol3.x9_q)=0 v(xcol3.x10_qb)=0 v(xcol3.x11_q)=0 v(xcol3.x12_qb)=0 v(xcol3.x13_q)=0 v(xcol3.x14_qb)=0 v(xcol3.x15_q)=0
.ic v(xcol4.x0_qb)={vdd} v(xcol4.x1_q)={vdd} v(xcol4.x2_qb)={vdd} v(xcol4.x3_q)={vdd} v(xcol4.x4_qb)={vdd} v(xcol4.x5_q)={vdd} v(xcol4.x6_qb)={vdd} v(xcol4.x7_q)={vdd} v(xcol4.x8_qb)={vdd} v(xcol4.x9_q)={vdd} v(xcol4.x10_qb)={vdd} v(xcol4.x11_q)={vdd} v(xcol4.x12_qb)={vdd} v(xcol4.x13_q)={vdd} v(xcol4.x14_qb)={vdd} v(xcol4.x15_q)={vdd}
.ic v(xcol4.x0_q)=0 v(xcol4.x1_qb)=0 v(xcol4.x2_q)=0 v(xcol4.x3_qb)=0 v(xcol4.x4_q)=0 v(xcol4.x5_qb)=0 v(xcol4.x6_q)=0 v(xcol4.x7_qb)=0 v(xcol4.x8_q)=0 v(xcol4.x9_qb)=0 v(xcol4.x10_q)=0 v(xcol4.x11_qb)=0 v(xcol4.x12_q)=0 v(xcol4.x13_qb)=0 v(xcol4.x14_q)=0 v(xcol4.x15_qb)=0
.ic v(xcol5.x0_q)={vdd} v(xcol5.x1_qb)={vdd} v(xcol5.x2_q)={vdd} v(xcol5.x3_qb)={vdd} v(xcol5.x4_q)={vdd} v(xcol5.x5_qb)={vdd} v(xcol5.x6_q)={vdd} v(xcol5.x7_qb)={vdd} v(xcol5.x8_q)={vdd} v(xcol5.x9_qb)={vdd} v(xcol5.x10_q)={vdd} v(xcol5.x11_qb)={vdd} v(xcol5.x12_q)={vdd} v(xcol5.x13_qb)={vdd} v(xcol5.x14_q)={vdd} v(xcol5.x15_qb)={vdd}
.ic v(xcol5.x0_qb)=0 v(xcol5.x1_q)=0 v(xcol5.x2_qb)=0 v(xcol5.x3_q)=0 v(xcol5.x4_qb)=0 v(xcol5.x5_q)=0 v(xcol5.x6_qb)=0 v(xcol5.x7_q)=0 v(xcol5.x8_qb)=0 v(xcol5.x9_q)=0 v(xcol5.x10_qb)=0 v(xcol5.x11_q)=0 v(xcol5.x12_qb)=0 v(xcol5.x13_q)=0 v(xcol5.x14_qb)=0 v(xcol5.x15_q)=0
.ic v(xcol6.x0_qb)={vdd} v(xcol6.x1_q)={vdd} v(xcol6.x2_qb)={vdd} v(xcol6.x3_q)={vdd} v(xcol6.x4_qb)={vdd} v(xcol6.x5_q)={vdd} v(xcol6.x6_qb)={vdd} v(xcol6.x7_q)={vdd} v(xcol6.x8_qb)={vdd} v(xcol6.x9_q)={vdd} v(xcol6.x10_qb)={vdd} v(xcol6.x11_q)={vdd} v(xcol6.x12_qb)={vdd} v(xcol6.x13_q)={vdd} v(xcol6.x14_qb)={vdd} v(xcol6.x15_q)={vdd}
.ic v(xcol6.x0_q)=0 v(xcol6.x1_qb)=0 v(xcol6.x2_q)=0 v(xcol6.x3_qb)=0 v(xcol6.x4_q)=0 v(xcol6.x5_qb)=0 v(xcol6.x6_q)=0 v(xcol6.x7_qb)=0 v(xcol6.x8_q)=0 v(xcol6.x9_qb)=0 v(xcol6.x10_q)=0 v(xcol6.x11_qb)=0 v(xcol6.x12_q)=0 v(xcol6.x13_qb)=0 v(xcol6.x14_q)=0 v(xcol6.x15_qb)=0
.ic v(xcol7.x0_q)={vdd} v(xcol7.x1_qb)={vdd} v(xcol7.x2_q)={vdd} v(xcol7.x3_qb)={vdd} v(xcol7.x4_q)={vdd} v(xcol7.x5_qb)={vdd} v(xcol7.x6_q)={vdd} v(xcol7.x7_qb)={vdd} v(xcol7.x8_q)={vdd} v(xcol7.x9_qb)={vdd} v(xcol7.x10_q)={vdd} v(xcol7.x11_qb)={vdd} v(xcol7.x12_q)={vdd} v(xcol7.x13_qb)={vdd} v(xcol7.x14_q)={vdd} v(xcol7.x15_qb)={vdd}
.ic v(xcol7.x0_qb)=0 v(xcol7.x1_q)=0 v(xcol7.x2_qb)=0 v(xcol7.x3_q)=0 v(xcol7.x4_qb)=0 v(xcol7.x5_q)=0 v(xcol7.x6_qb)=0 v(xcol7.x7_q)=0 v(xcol7.x8_qb)=0 v(xcol7.x9_q)=0 v(xcol7.x10_qb)=0 v(xcol7.x11_q)=0 v(xcol7.x12_qb)=0 v(xcol7.x13_q)=0 v(xcol7.x14_qb)=0 v(xcol7.x15_q)=0
.ic v(xcol8.x0_qb)={vdd} v(xcol8.x1_q)={vdd} v(xcol8.x2_qb)={vdd} v(xcol8.x3_q)={vdd} v(xcol8.x4_qb)={vdd} v(xcol8.x5_q)={vdd} v(xcol8.x6_qb)={vdd} v(xcol8.x7_q)={vdd} v(xcol8.x8_qb)={vdd} v(xcol8.x9_q)={vdd} v(xcol8.x10_qb)={vdd} v(xcol8.x11_q)={vdd} v(xcol8.x12_qb)={vdd} v(xcol8.x13_q)={vdd} v(xcol8.x14_qb)={vdd} v(xcol8.x15_q)={vdd}
.ic v(xcol8.x0_q)=0 v(xcol8.x1_qb)=0 v(xcol8.x2_q)=0 v(xcol8.x3_qb)=0 v(xcol8.x4_q)=0 v(xcol8.x5_qb)=0 v(xcol8.x6_q)=0 v(xcol8.x7_qb)=0 v(xcol8.x8_q)=0 v(xcol8.x9_qb)=0 v(xcol8.x10_q)=0 v(xcol8.x11_qb)=0 v(xcol8.x12_q)=0 v(xcol8.x13_qb)=0 v(xcol8.x14_q)=0 v(xcol8.x15_qb)=0
.ic v(xcol9.x0_q)={vdd} v(xcol9.x1_qb)={vdd} v(xcol9.x2_q)={vdd} v(xcol9.x3_qb)={vdd} v(xcol9.x4_q)={vdd} v(xcol9.x5_qb)={vdd} v(xcol9.x6_q)={vdd} v(xcol9.x7_qb)={vdd} v(xcol9.x8_q)={vdd} v(xcol9.x9_qb)={vdd} v(xcol9.x10_q)={vdd} v(xcol9.x11_qb)={vdd} v(xcol9.x12_q)={vdd} v(xcol9.x13_qb)={vdd} v(xcol9.x14_q)={vdd} v(xcol9.x15_qb)={vdd}
.ic v(xcol9.x0_qb)=0 v(xcol9.x1_q)=0 v(xcol9.x2_qb)=0 v(xcol9.x3_q)=0 v(xcol9.x4_qb)=0 v(xcol9.x5_q)=0 v(xcol9.x6_qb)=0 v(xcol9.x7_q)=0 v(xcol9.x8_qb)=0 v(xcol9.x9_q)=0 v(xcol9.x10_qb)=0 v(xcol9.x11_q)=0 v(xcol9.x12_qb)=0 v(xcol9.x13_q)=0 v(xcol9.x14_qb)=0 v(xcol9.x15_q)=0
.ic v(xcol10.x0_qb)={vdd} v(xcol10.x1_q)={vdd} v(xcol10.x2_qb)={vdd} v(xcol10.x3_q)={vdd} v(xcol10.x4_qb)={vdd} v(xcol10.x5_q)={vdd} v(xcol10.x6_qb)={vdd} v(xcol10.x7_q)={vdd} v(xcol10.x8_qb)={vdd} v(xcol10.x9_q)={vdd} v(xcol10.x10_qb)={vdd} v(xcol10.x11_q)={vdd} v(xcol10.x12_qb)={vdd} v(xcol10.x13_q)={vdd} v(xcol10.x14_qb)={vdd} v(xcol10.x15_q)={vdd}
.ic v(xcol10.x0_q)=0 v(xcol10.x1_qb)=0 v(xcol10.x2_q)=0 v(xcol10.x3_qb)=0 v(xcol10.x4_q)=0 v(xcol10.x5_qb)=0 v(xcol10.x6_q)=0 v(xcol10.x7_qb)=0 v(xcol10.x8_q)=0 v(xcol10.x9_qb)=0 v(xcol10.x10_q)=0 v(xcol10.x11_qb)=0 v(xcol10.x12_q)=0 v(xcol10.x13_qb)=0 v(xcol10.x14_q)=0 v(xcol10.x15_qb)=0
.ic v(xcol11.x0_q)={vdd} v(xcol11.x1_qb)={vdd} v(xcol11.x2_q)={vdd} v(xcol11.x3_qb)={vdd} v(xcol11.x4_q)={vdd} v(xcol11.x5_qb)={vdd} v(xcol11.x6_q)={vdd} v(xcol11.x7_qb)={vdd} v(xcol11.x8_q)={vdd} v(xcol11.x9_qb)={vdd} v(xcol11.x10_q)={vdd} v(xcol11.x11_qb)={vdd} v(xcol11.x12_q)={vdd} v(xcol11.x13_qb)={vdd} v(xcol11.x14_q)={vdd} v(xcol11.x15_qb)={vdd}
.ic v(xcol11.x0_qb)=0 v(xcol11.x1_q)=0 v(xcol11.x2_qb)=0 v(xcol11.x3_q)=0 v(xcol11.x4_qb)=0 v(xcol11.x5_q)=0 v(xcol11.x6_qb)=0 v(xcol11.x7_q)=0 v(xcol11.x8_qb)=0 v(xcol11.x9_q)=0 v(xcol11.x10_qb)=0 v(xcol11.x11_q)=0 v(xcol11.x12_qb)=0 v(xcol11.x13_q)=0 v(xcol11.x14_qb)=0 v(xcol11.x15_q)=0
.ic v(xcol12.x0_qb)={vdd} v(xcol12.x1_q)={vdd} v(xcol12.x2_qb)={vdd} v(xcol12.x3_q)={vdd} v(xcol12.x4_qb)={vdd} v(xcol12.x5_q)={vdd} v(xcol12.x6_qb)={vdd} v(xcol12.x7_q)={vdd} v(xcol12.x8_qb)={vdd} v(xcol12.x9_q)={vdd} v(xcol12.x10_qb)={vdd} v(xcol12.x11_q)={vdd} v(xcol12.x12_qb)={vdd} v(xcol12.x13_q)={vdd} v(xcol12.x14_qb)={vdd} v(xcol12.x15_q)={vdd}
.ic v(xcol12.x0_q)=0 v(xcol12.x1_qb)=0 v(xcol12.x2_q)=0 v(xcol12.x3_qb)=0 v(xcol12.x4_q)=0 v(xcol12.x5_qb)=0 v(xcol12.x6_q)=0 v(xcol12.x7_qb)=0 v(xcol12.x8_q)=0 v(xcol12.x9_qb)=0 v(xcol12.x10_q)=0 v(xcol12.x11_qb)=0 v(xcol12.x12_q)=0 v(xcol12.x13_qb)=0 v(xcol12.x14_q)=0 v(xcol12.x15_qb)=0
.ic v(xcol13.x0_q)={vdd} v(xcol13.x1_qb)={vdd} v(xcol13.x2_q)={vdd} v(xcol13.x3_qb)={vdd} v(xcol13.x4_q)={vdd} v(xcol13.x5_qb)={vdd} v(xcol13.x6_q)={vdd} v(xcol13.x7_qb)={vdd} v(xcol13.x8_q)={vdd} v(xcol13.x9_qb)={vdd} v(xcol13.x10_q)={vdd} v(xcol13.x11_qb)={vdd} v(xcol13.x12_q)={vdd} v(xcol13.x13_qb)={vdd} v(xcol13.x14_q)={vdd} v(xcol13.x15_qb)={vdd}
.ic v(xcol13.x0_qb)=0 v(xcol13.x1_q)=0 v(xcol13.x2_qb)=0 v(xcol13.x3_q)=0 v(xcol13.x4_qb)=0 v(xcol13.x5_q)=0 v(xcol13.x6_qb)=0 v(xcol13.x7_q)=0 v(xcol13.x8_qb)=0 v(xcol13.x9_q)=0 v(xcol13.x10_qb)=0 v(xcol13.x11_q)=0 v(xcol13.x12_qb)=0 v(xcol13.x13_q)=0 v(xcol13.x14_qb)=0 v(xcol13.x15_q)=0
.ic v(xcol14.x0_qb)={vdd} v(xcol14.x1_q)={vdd} v(xcol14.x2_qb)={vdd} v(xcol14.x3_q)={vdd} v(xcol14.x4_qb)={vdd} v(xcol14.x5_q)={vdd} v(xcol14.x6_qb)={vdd} v(xcol14.x7_q)={vdd} v(xcol14.x8_qb)={vdd} v(xcol14.x9_q)={vdd} v(xcol14.x10_qb)={vdd} v(xcol14.x11_q)={vdd} v(xcol14.x12_qb)={vdd} v(xcol14.x13_q)={vdd} v(xcol14.x14_qb)={vdd} v(xcol14.x15_q)={vdd}
.ic v(xcol14.x0_q)=0 v(xcol14.x1_qb)=0 v(xcol14.x2_q)=0 v(xcol14.x3_qb)=0 v(xcol14.x4_q)=0 v(xcol14.x5_qb)=0 v(xcol14.x6_q)=0 v(xcol14.x7_qb)=0 v(xcol14.x8_q)=0 v(xcol14.x9_qb)=0 v(xcol14.x10_q)=0 v(xcol14.x11_qb)=0 v(xcol14.x12_q)=0 v(xcol14.x13_qb)=0 v(xcol14.x14_q)=0 v(xcol14.x15_qb)=0
.ic v(xcol15.x0_q)={vdd} v(xcol15.x1_qb)={vdd} v(xcol15.x2_q)={vdd} v(xcol15.x3_qb)={vdd} v(xcol15.x4_q)={vdd} v(xcol15.x5_qb)={vdd} v(xcol15.x6_q)={vdd} v(xcol15.x7_qb)={vdd} v(xcol15.x8_q)={vdd} v(xcol15.x9_qb)={vdd} v(xcol15.x10_q)={vdd} v(xcol15.x11_qb)={vdd} v(xcol15.x12_q)={vdd} v(xcol15.x13_qb)={vdd} v(xcol15.x14_q)={vdd} v(xcol15.x15_qb)={vdd}
.ic v(xcol15.x0_qb)=0 v(xcol15.x1_q)=0 v(xcol15.x2_qb)=0 v(xcol15.x3_q)=0 v(xcol15.x4_qb)=0 v(xcol15.x5_q)=0 v(xcol15.x6_qb)=0 v(xcol15.x7_q)=0 v(xcol15.x8_qb)=0 v(xcol15.x9_q)=0 v(xcol15.x10_qb)=0 v(xcol15.x11_q)=0 v(xcol15.x12_qb)=0 v(xcol15.x13_q)=0 v(xcol15.x14_qb)=0 v(xcol15.x15_q)=0

.control
let sentinel = -100
let half = rail / 2
let reached = sentinel
let vssa_tenth = sentinel
let vssa_late = sentinel
let vssa_end = sentinel
let array_supply = sentinel
let header_supply = sentinel
let sequencer_supply = sentinel
let level = sentinel
let index = 0
let last = 0
let lost = 0
let stored = 0
let errors = 0
compose asleep_levels values 0 1 1 1 0 0

* Sleep 100 ms, with the step bounded since ngspice's smallest step is 1e-11 of the largest
tran 1n 100.001m 0 2m uic
meas tran reached find v(bench) at=100m
if reached = sentinel
  echo "Error: the run ended early"
  quit 1
end

* Check that VSSA has stopped moving over the averaging window
meas tran vssa_tenth find v(vssa) at=10m
meas tran vssa_late find v(vssa) at=90m
meas tran vssa_end find v(vssa) at=100m
if vssa_tenth = sentinel or vssa_late = sentinel or vssa_end = sentinel
  echo "Error: VSSA measure missing"
  quit 1
end
if abs(vssa_end - vssa_late) > 1e-3
  echo "Error: VSSA still moves by more than 1 mV over the last 10 ms"
  quit 1
end

* Count the cells that lost the checkerboard
let last = length(time) - 1
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let stored = v(xcol{$column}.x{$row}_q)[last] gt (rail + vssa_end) / 2
    if stored ne ($column + $row) % 2
      let lost = lost + 1
    end
  end
end
if lost > 0
  echo "Error: $&lost cells lost the checkerboard"
  quit 1
end

* Check that the sequencer stayed asleep: READY low, CLAMP, HOFF and BIASON high, RD low
let index = 0
foreach signal ready clamp hoff_out biason_out rd0 rd15
  let level = sentinel
  meas tran level find v($signal) at=100m
  if level = sentinel
    echo "Error: $signal sample missing"
    quit 1
  end
  if (level gt half) ne asleep_levels[index]
    echo "$signal is $&level V"
    let errors = errors + 1
  end
  let index = index + 1
end
if errors > 0
  echo "Error: the sequencer is not in its sleep state"
  quit 1
end

* Average each part's supply current over the last 10 ms
meas tran array_supply avg i(vsupply_array) from=90m to=100m
meas tran header_supply avg i(vsupply_header) from=90m to=100m
meas tran sequencer_supply avg i(vsupply_sequencer) from=90m to=100m
if array_supply = sentinel or header_supply = sentinel or sequencer_supply = sentinel
  echo "Error: supply current measure missing"
  quit 1
end
let vssa_mv = vssa_end * 1e3
let vssa_tenth_mv = vssa_tenth * 1e3
let sleep_array_ua = -array_supply * 1e6
let sleep_header_ua = -header_supply * 1e6
let sleep_sequencer_ua = -sequencer_supply * 1e6
let sleep_ua = sleep_array_ua + sleep_header_ua + sleep_sequencer_ua
echo "vssa_mv = $&vssa_mv"
echo "vssa_tenth_mv = $&vssa_tenth_mv"
echo "sleep_array_ua = $&sleep_array_ua"
echo "sleep_header_ua = $&sleep_header_ua"
echo "sleep_sequencer_ua = $&sleep_sequencer_ua"
echo "sleep_ua = $&sleep_ua"
quit 0
.endc
.end
