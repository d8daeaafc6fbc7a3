* Input latch setup and hold at the pins
.include header.spice
.include netlist.spice
.include stdcells.spice

* Clock edge, check time and the bracket searched for the input's change, against the clock source's edge
.param edge=1.2n rising=1
.csparam rail={vdd}
.csparam edge={edge}
.csparam check={edge+4.5n}
.csparam early=-0.8e-9
.csparam late=0.4e-9
.csparam steps=10
.csparam max_step=20e-12

* Supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 2
Cdecouple vdd 0 20p
Vbench bench 0 {vdd}

* Stimulus
Vclk clk_source 0 PWL(0 0 {edge} 0 {edge+0.1n} {vdd})
Vpin pin_source 0 PWL(0 {(1-rising)*vdd} {edge} {(1-rising)*vdd} {edge+0.1n} {rising*vdd})
Vlow low_source 0 0

* Pin drivers on the bench supply
Xclk_driver clk clk_source bench 0 sg13g2_buf_4
Xpin_driver pin pin_source bench 0 sg13g2_buf_1
Xhoff_driver hoff low_source bench 0 sg13g2_buf_1

* Header on, periphery clock
Xheader hoff vdd vddp 0 blerf8_header
Xclock clk req wlck le leb pchb rle rleb vddp 0 blerf8_clock

* Latch under test, on a write address pin
Xlatch_wa0 pin le leb sample sample_b vddp 0 blerf8_latch
Xwire_sample sample 0 cparasitic c=6f
Xwire_sample_b sample_b 0 cparasitic c=6f

* Read enable latch on REQ, and the other 25 latches as the gate area they hang on the latch clocks
Xlatch_re vddp le leb req re_qb vddp 0 blerf8_latch
Xlatches_le_n 0 le 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=5
Xlatches_le_p vddp le vddp vddp sg13_lv_pmos w=7.5u l=0.13u ng=5
Xlatches_leb_p vddp leb vddp vddp sg13_lv_pmos w=15u l=0.13u ng=10
Xlatches_leb_n 0 leb 0 0 sg13_lv_nmos w=3.75u l=0.13u ng=5
Xwire_le le 0 cparasitic c=40f
Xwire_leb leb 0 cparasitic c=40f
Xwire_req req 0 cparasitic c=10f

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

* Sequencer's clock inverter and five flip-flop clock inputs, the other load on the CLK pin
Xsequencer_clk_n 0 clk 0 0 sg13_lv_nmos w=4.44u l=0.13u ng=6
Xsequencer_clk_p vdd clk vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6

.save v(clk) v(pin) v(sample)

.control
* Define every vector before the first run, since a new run hides the vectors made in the last one
let sentinel = -100
let half = rail / 2
let band = 0.1 * rail
let stop = check + 0.1e-9
let setup_rise = sentinel
let setup_fall = sentinel
let hold_rise = sentinel
let hold_fall = sentinel
let hold_shift_rise = sentinel
let hold_shift_fall = sentinel
let polarity = 0
let criterion = 0
let step = 0
let now = 0
let lo = 0
let hi = 0
let lo_pin = 0
let hi_pin = 0
let old_level = 0
let new_level = 0
let change_start = 0
let change_end = 0
let pin_offset = 0
let early_side = 0
let clock_pin = 0
let data_pin = 0
let sample_end = 0
let sample_high = 0
let sample_low = 0

* Rising input first, then falling
while polarity < 2
  if polarity = 0
    alterparam rising = 1
  else
    alterparam rising = 0
  end
  reset
  let old_level = polarity * rail
  let new_level = (1 - polarity) * rail

  * Setup, then hold
  let criterion = 0
  while criterion < 2
    let lo = early
    let hi = late
    let step = 0

    * Halve the bracket a fixed number of times, moving the input's change against the clock source's edge
    while step < steps
      let now = (lo + hi) / 2
      let change_start = edge + now
      let change_end = change_start + 0.1e-9
      alter @vpin[pwl] = [ 0 $&old_level $&change_start $&old_level $&change_end $&new_level ]
      tran 5p $&stop 0 $&max_step

      * Measure the pins and the sampled output
      let clock_pin = sentinel
      let data_pin = sentinel
      let sample_end = sentinel
      let sample_high = sentinel
      let sample_low = sentinel
      meas tran clock_pin when v(clk)=$&half rise=1
      meas tran data_pin when v(pin)=$&half cross=1
      meas tran sample_end find v(sample) at=$&check
      if clock_pin = sentinel or data_pin = sentinel or sample_end = sentinel
        echo "Error: pin or sample measure missing at shift $&now"
        quit 1
      end
      meas tran sample_high max v(sample) from=$&clock_pin to=$&check
      meas tran sample_low min v(sample) from=$&clock_pin to=$&check
      if sample_high = sentinel or sample_low = sentinel
        echo "Error: sample range missing at shift $&now"
        quit 1
      end
      let pin_offset = data_pin - clock_pin

      * An early change passes setup by showing the new level at the check.
      * A late change passes hold only if the output never leaves the old level after the edge.
      if criterion = 0
        let early_side = abs(sample_end - new_level) lt band
      else
        let early_side = (abs(sample_high - old_level) gt band) or (abs(sample_low - old_level) gt band)
      end
      if early_side = 1
        let lo = now
        let lo_pin = pin_offset
      else
        let hi = now
        let hi_pin = pin_offset
      end
      destroy all
      let step = step + 1
    end

    * Refuse a boundary outside the bracket or within one step of an end, since that end never moved
    if lo = early or hi = late
      echo "Error: polarity $&polarity criterion $&criterion boundary is not inside the bracket"
      quit 1
    end

    * Setup is the latest passing change before the edge, hold the earliest passing change after it
    if criterion = 0
      if polarity = 0
        let setup_rise = -lo_pin
      else
        let setup_fall = -lo_pin
      end
    else
      if polarity = 0
        let hold_rise = hi_pin
        let hold_shift_rise = hi
      else
        let hold_fall = hi_pin
        let hold_shift_fall = hi
      end
    end
    let criterion = criterion + 1
  end
  let polarity = polarity + 1
end

* Report the worse polarity
let setup_rise_ns = setup_rise * 1e9
let setup_fall_ns = setup_fall * 1e9
let hold_rise_ns = hold_rise * 1e9
let hold_fall_ns = hold_fall * 1e9
let setup_ns = max(setup_rise_ns, setup_fall_ns)
let hold_ns = max(hold_rise_ns, hold_fall_ns)
echo "setup_rise_ns = $&setup_rise_ns"
echo "setup_fall_ns = $&setup_fall_ns"
echo "hold_rise_ns = $&hold_rise_ns"
echo "hold_fall_ns = $&hold_fall_ns"

* The latches close on the first clock stage, so the hold at the pins is below zero at every corner
if hold_ns >= 0
  echo "Error: hold at the pins is not below zero"
  quit 1
end
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
quit 0
.endc
.end
