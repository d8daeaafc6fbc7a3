* Sequencer on kit cells
.include $ROOT/build/blerf8_sequencer.spice

* Supplies
Vsup supply 0 PWL(0 0 0.1n 0 1.1n {vdd})
Rsup supply vdd_seq 2
Cdec vdd_seq 0 20p
Vbench vbench 0 PWL(0 0 0.1n 0 1.1n {vdd})

* Clock and PD sources
* Stop the clock after 13 rising edges, so the sequencer sleeps with PD high from 130 ns on.
* Change PD at the same instant as the clock source's edge, so the pins run at zero hold margin.
Vclk clk_source 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n 13)
Vpd pd_source 0 PWL(0 {vdd} 34.95n {vdd} 35.05n 0 84.95n 0 85.05n {vdd})
Vrdl rdl_source 0 PWL(0 0 66.95n 0 67.05n {vdd} 76.95n {vdd} 77.05n 0 96.95n 0 97.05n {vdd} 119.95n {vdd} 120.05n 0)

* Input drivers
Xclk clk clk_source vbench 0 sg13g2_buf_4
Xpd pd pd_source vbench 0 sg13g2_buf_1
Xrdl0 rdl0 rdl_source vbench 0 sg13g2_buf_1
Xrdl1 rdl1 rdl_source vbench 0 sg13g2_buf_1
Xrdl2 rdl2 rdl_source vbench 0 sg13g2_buf_1
Xrdl3 rdl3 rdl_source vbench 0 sg13g2_buf_1
Xrdl4 rdl4 rdl_source vbench 0 sg13g2_buf_1
Xrdl5 rdl5 rdl_source vbench 0 sg13g2_buf_1
Xrdl6 rdl6 rdl_source vbench 0 sg13g2_buf_1
Xrdl7 rdl7 rdl_source vbench 0 sg13g2_buf_1
Xrdl8 rdl8 rdl_source vbench 0 sg13g2_buf_1
Xrdl9 rdl9 rdl_source vbench 0 sg13g2_buf_1
Xrdl10 rdl10 rdl_source vbench 0 sg13g2_buf_1
Xrdl11 rdl11 rdl_source vbench 0 sg13g2_buf_1
Xrdl12 rdl12 rdl_source vbench 0 sg13g2_buf_1
Xrdl13 rdl13 rdl_source vbench 0 sg13g2_buf_1
Xrdl14 rdl14 rdl_source vbench 0 sg13g2_buf_1
Xrdl15 rdl15 rdl_source vbench 0 sg13g2_buf_1

* Sequencer
Xseq clk pd rdl0 rdl1 rdl2 rdl3 rdl4 rdl5 rdl6 rdl7 rdl8 rdl9 rdl10 rdl11 rdl12 rdl13 rdl14 rdl15 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 ready clamp wle wloff hoff biason vdd_seq 0 blerf8_sequencer

* Output loads
Xrd0_load rd0_load rd0 vbench 0 sg13g2_inv_1
Crd0 rd0 0 20f
Xrd1_load rd1_load rd1 vbench 0 sg13g2_inv_1
Crd1 rd1 0 20f
Xrd2_load rd2_load rd2 vbench 0 sg13g2_inv_1
Crd2 rd2 0 20f
Xrd3_load rd3_load rd3 vbench 0 sg13g2_inv_1
Crd3 rd3 0 20f
Xrd4_load rd4_load rd4 vbench 0 sg13g2_inv_1
Crd4 rd4 0 20f
Xrd5_load rd5_load rd5 vbench 0 sg13g2_inv_1
Crd5 rd5 0 20f
Xrd6_load rd6_load rd6 vbench 0 sg13g2_inv_1
Crd6 rd6 0 20f
Xrd7_load rd7_load rd7 vbench 0 sg13g2_inv_1
Crd7 rd7 0 20f
Xrd8_load rd8_load rd8 vbench 0 sg13g2_inv_1
Crd8 rd8 0 20f
Xrd9_load rd9_load rd9 vbench 0 sg13g2_inv_1
Crd9 rd9 0 20f
Xrd10_load rd10_load rd10 vbench 0 sg13g2_inv_1
Crd10 rd10 0 20f
Xrd11_load rd11_load rd11 vbench 0 sg13g2_inv_1
Crd11 rd11 0 20f
Xrd12_load rd12_load rd12 vbench 0 sg13g2_inv_1
Crd12 rd12 0 20f
Xrd13_load rd13_load rd13 vbench 0 sg13g2_inv_1
Crd13 rd13 0 20f
Xrd14_load rd14_load rd14 vbench 0 sg13g2_inv_1
Crd14 rd14 0 20f
Xrd15_load rd15_load rd15 vbench 0 sg13g2_inv_1
Crd15 rd15 0 20f
Xready_load ready_load ready vbench 0 sg13g2_inv_1
Cready ready 0 20f
Xwle_load wle_load wle vbench 0 sg13g2_inv_1
Xhoff_load hoff_load hoff vbench 0 sg13g2_inv_1
Xbiason_load biason_load biason vbench 0 sg13g2_inv_1

* Read-latch pull-downs and wordline clamps
* Load CLAMP with 16 and WLOFF with 32 NMOS gates of 0.5 um each, plus the route to them.
Xclamp_load 0 clamp 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
Cclamp clamp 0 40f
Xwloff_load 0 wloff 0 0 sg13_lv_nmos w=16u l=0.13u ng=32
Cwloff wloff 0 60f

.save v(vbench) v(clk) v(ready) v(clamp) v(biason) v(wle) v(hoff) v(wloff) v(rd0) v(vdd_seq) vsup#branch

.control
tran 10p 230n

* Fail on a run that stopped early
let reached = -100
meas tran reached find v(vbench) at=2.277e-07
if reached = -100
  echo "Error: the run ended early"
  quit 1
end
linearize v(clk) v(ready) v(clamp) v(biason) v(wle) v(hoff) v(wloff) v(rd0) v(vdd_seq) vsup#branch

* Read the supply at the pins
let rail = -1
meas tran rail find v(vdd_seq) at=30n
if rail < 0
  echo "sequencer: supply measure failed"
  quit 1
end
let half = rail / 2

* Measure sleep current with the clock stopped
let idd_avg = 1
meas tran idd_avg avg vsup#branch from=180n to=230n
let idd_ua = -idd_avg * 1e6
if idd_avg > 0
  echo "sequencer: sleep current measure failed"
  quit 1
end

* Measure READY delay from the CLK pin on wake
let ready_delay = -1
meas tran ready_delay trig v(clk) val=$&half rise=1 td=54n targ v(ready) val=$&half rise=1 td=54n
if ready_delay < 0
  echo "sequencer: READY delay measure failed"
  quit 1
end
let ready_ns = ready_delay * 1e9

* Compare outputs with the expected sequence
let step = time[1] - time[0]
compose check_times values 34n 39n 44n 49n 54n 59n 64n 69n 74n 79n 84n 89n 94n 99n 104n 109n 114n 119n 124n 129n 134n
compose ready_expected values 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose clamp_expected values 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1
compose biason_expected values 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
compose wle_expected values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0
compose hoff_expected values 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1
compose rd0_expected values 0 0 0 0 0 0 0 1 1 0 0 0 0 1 1 0 0 0 0 0 0
let errors = 0
let compared = 0
let i = 0
while i < length(check_times)
  let k = floor(check_times[i] / step + 0.5)
  let t_ns = check_times[i] * 1e9
  let observed = vector(7)
  let expected = vector(7)
  let observed[0] = v(ready)[k]
  let expected[0] = ready_expected[i]
  let observed[1] = v(clamp)[k]
  let expected[1] = clamp_expected[i]
  let observed[2] = v(biason)[k]
  let expected[2] = biason_expected[i]
  let observed[3] = v(wle)[k]
  let expected[3] = wle_expected[i]
  let observed[4] = v(hoff)[k]
  let expected[4] = hoff_expected[i]
  let observed[5] = v(wloff)[k]
  let expected[5] = 1 - wle_expected[i]
  let observed[6] = v(rd0)[k]
  let expected[6] = rd0_expected[i]
  let j = 0
  foreach name ready clamp biason wle hoff wloff rd0
    let shown = observed[j]
    let wanted = expected[j]
    if abs(shown - wanted * rail) > 0.25 * rail
      let errors = errors + 1
      echo "sequencer: $name at $&t_ns ns is $&shown V, expected level $&wanted"
    end
    let compared = compared + 1
    let j = j + 1
  end
  let i = i + 1
end

if compared <> 7 * length(check_times)
  echo "sequencer: only $&compared outputs compared"
  quit 1
end
echo "sequencer_spice_errors = $&errors"
echo "ready_ns = $&ready_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
