* Sequencer READY and RD clamp delays
.include header.spice
.include netlist.spice
.include stdcells.spice
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 2
Cdecouple vdd 0 20p
Vbench bench 0 {vdd}

* Clock with edges every 10 ns from 10 ns
Vclk clk_source 0 PULSE(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)

* PD first seen high at edge 20 (n) and first seen low at edge 50 (m)
Vpd pd_source 0 PWL(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
Vlow low_source 0 0

* Pin drivers on the bench supply
Xclk_driver clk clk_source bench 0 sg13g2_buf_4
Xpd_driver pd pd_source bench 0 sg13g2_buf_1
Xhoff_driver hoff low_source bench 0 sg13g2_buf_1

* Header on, periphery clock, the other load on the CLK pin
Xheader hoff vdd vddp 0 blerf8_header
Xclock clk vddp wlck le leb pchb rle rleb vddp 0 blerf8_clock

* The 27 input latches as the gate area they hang on the latch clocks
Xlatches_le_n 0 le 0 0 sg13_lv_nmos w=8.1u l=0.13u ng=6
Xlatches_le_p vddp le vddp vddp sg13_lv_pmos w=8.1u l=0.13u ng=6
Xlatches_leb_p vddp leb vddp vddp sg13_lv_pmos w=16.2u l=0.13u ng=12
Xlatches_leb_n 0 leb 0 0 sg13_lv_nmos w=4.05u l=0.13u ng=6
Xwire_le le 0 cparasitic c=40f
Xwire_leb leb 0 cparasitic c=40f

* Two decoders, 16 precharge gates and 16 read latches as gate load on the other clocks
Xdecoder_n 0 wlck 0 0 sg13_lv_nmos w=6u l=0.13u ng=4
Xdecoder_p vddp wlck vddp vddp sg13_lv_pmos w=2u l=0.13u ng=2
Xwire_wlck wlck 0 cparasitic c=20f
Xprecharge vddp pchb vddp vddp sg13_lv_pmos w=9.6u l=0.13u ng=16
Xwire_pchb pchb 0 cparasitic c=12.8f
Xread_le_n 0 rle 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
Xread_le_p vddp rle vddp vddp sg13_lv_pmos w=4.8u l=0.13u ng=4
Xread_leb_p vddp rleb vddp vddp sg13_lv_pmos w=16u l=0.13u ng=8
Xread_leb_n 0 rleb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=4
Xwire_rle rle 0 cparasitic c=12.8f
Xwire_rleb rleb 0 cparasitic c=12.8f

* Sequencer with its read data inputs held high
Xsequencer clk pd bench bench bench bench bench bench bench bench bench bench bench bench bench bench bench bench
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 ready clamp wle wloff hoff_out biason vdd 0 blerf8_sequencer

* READY and RD loads on the bench supply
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

* Clamp pull-down and output gates of the 16 read latches, and the clamp wire
Xclamp_p vddp clamp vddp vddp sg13_lv_pmos w=64u l=0.13u ng=32
Xclamp_n 0 clamp 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
Xwire_clamp clamp 0 cparasitic c=42.8f

* Wordline enable latch input and its wire
Xwle_p vddp wle vddp vddp sg13_lv_pmos w=0.3u l=0.3u
Xwle_n 0 wle 0 0 sg13_lv_nmos w=0.15u l=0.3u
Xwire_wle wle 0 cparasitic c=30f

* Clamps of the 32 wordlines and their wire
Xwloff_n 0 wloff 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
Xwire_wloff wloff 0 cparasitic c=49.2f

* Header and footer gate driver inputs and their wires
Xhoff_p vdd hoff_out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xhoff_n 0 hoff_out 0 0 sg13_lv_nmos w=0.15u l=0.13u
Xwire_hoff hoff_out 0 cparasitic c=30f
Xbiason_p vdd biason vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbiason_n 0 biason 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xwire_biason biason 0 cparasitic c=30f

* Start awake, as PD held low leaves every flip-flop
* The holding node is net5 of a rising-edge flip-flop and net6 of a falling-edge one while CLK is low.
.ic v(xsequencer.xpd_1__dff_p.net5)=0 v(xsequencer.xpd_2__dff_p.net5)=0 v(xsequencer.xready__dff_p.net5)={vdd}
.ic v(xsequencer.xclamp__dff_p.net5)=0 v(xsequencer.xbiason__dff_p.net5)=0 v(xsequencer.xwle__dff_n.net6)=0 v(xsequencer.xhoff__dff_n.net6)={vdd}

.save v(clk) v(pd) v(ready) v(clamp) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
+ v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15)

.control
let sentinel = -100
let half = rail / 2
let index = 0
let moment = 0
let level = 0
let errors = 0
let ready_fall = 0
let ready_rise = 0
let rd_delay = 0
let clamp_worst = sentinel
let release_worst = sentinel
compose moments values 18e-9 28e-9 38e-9 58e-9 64e-9
compose ready_expected values 1 0 0 0 1
compose rd_expected values 1 1 0 0 1

tran 10p 65n 0 200p

* Check the sequence: READY falls at n and rises at m+1, RD is clamped from n+1 to m+1
let index = 0
while index < 5
  let moment = moments[index]
  let level = sentinel
  meas tran level find v(ready) at=$&moment
  if level = sentinel
    echo "Error: READY sample missing at $&moment s"
    quit 1
  end
  if (level gt half) ne ready_expected[index]
    echo "READY is $&level V at $&moment s"
    let errors = errors + 1
  end
  foreach bit 0 15
    let level = sentinel
    meas tran level find v(rd$bit) at=$&moment
    if level = sentinel
      echo "Error: rd$bit sample missing at $&moment s"
      quit 1
    end
    if (level gt half) ne rd_expected[index]
      echo "rd$bit is $&level V at $&moment s"
      let errors = errors + 1
    end
  end
  let index = index + 1
end
if errors > 0
  echo "Error: the sequencer did not enter and leave sleep on the expected edges"
  quit 1
end

* Time READY from the CLK pin at n and at m+1
let ready_fall = sentinel
let ready_rise = sentinel
meas tran ready_fall trig v(clk) val=$&half td=15n rise=1 targ v(ready) val=$&half td=15n fall=1
meas tran ready_rise trig v(clk) val=$&half td=55n rise=1 targ v(ready) val=$&half td=55n rise=1
if ready_fall = sentinel or ready_rise = sentinel
  echo "Error: READY delay measure missing"
  quit 1
end

* Time every RD bit as the clamp acts at n+1 and releases at m+1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rd_delay = sentinel
  meas tran rd_delay trig v(clk) val=$&half td=25n rise=1 targ v(rd$bit) val=$&half td=25n fall=1
  if rd_delay = sentinel
    echo "Error: clamp delay of rd$bit missing"
    quit 1
  end
  let clamp_worst = max(clamp_worst, rd_delay)
  let rd_delay = sentinel
  meas tran rd_delay trig v(clk) val=$&half td=55n rise=1 targ v(rd$bit) val=$&half td=55n rise=1
  if rd_delay = sentinel
    echo "Error: release delay of rd$bit missing"
    quit 1
  end
  let release_worst = max(release_worst, rd_delay)
end

* Report the slower READY edge and the slowest RD bit
let ready_fall_ns = ready_fall * 1e9
let ready_rise_ns = ready_rise * 1e9
let ready_ns = max(ready_fall_ns, ready_rise_ns)
let clamp_ns = clamp_worst * 1e9
let release_ns = release_worst * 1e9
echo "ready_fall_ns = $&ready_fall_ns"
echo "ready_rise_ns = $&ready_rise_ns"
echo "ready_ns = $&ready_ns"
echo "clamp_ns = $&clamp_ns"
echo "release_ns = $&release_ns"
quit 0
.endc
.end
