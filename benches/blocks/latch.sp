* Input latch setup and hold

.include $ROOT/cells/blerf8_latch.spice
.include $ROOT/cells/blerf8_clock.spice
.include $ROOT/cells/blerf8_decoder.spice
.include $ROOT/cells/blerf8_wordline_driver.spice
.param toff=0 dstart=0 dend=1
.csparam rail={vdd}

* Supplies
Vsupply supply 0 {vdd}
Rvddp supply vddp 2
Cvddp vddp 0 20p
Vbench bench 0 {vdd}

* Stimulus with data moving against the clock edge at 3 ns
Vclk clk_in 0 PWL(0 0 3e-9 0 3.1e-9 {vdd} 8e-9 {vdd} 8.1e-9 0)
Vd d_in 0 PWL(0 {dstart*vdd} {3e-9+toff} {dstart*vdd} {3.1e-9+toff} {dend*vdd})
Vlow low_in 0 0
Vhigh high_in 0 {vdd}

* Drivers on the bench supply
Xdrvc clk clk_in bench 0 sg13g2_buf_4
Xdrvd d d_in bench 0 sg13g2_buf_1
Xdrvl low low_in bench 0 sg13g2_buf_1
Xdrvh high high_in bench 0 sg13g2_buf_1

* Clock
Xclock clk high wlck le leb pchb rle rleb vddp 0 blerf8_clock

* Latch under test and the other address and enable latches
Xlatch d le leb a0 a0b vddp 0 blerf8_latch
Xa1 low le leb a1 a1b vddp 0 blerf8_latch
Xa2 low le leb a2 a2b vddp 0 blerf8_latch
Xa3 low le leb a3 a3b vddp 0 blerf8_latch
Xen high le leb en enb vddp 0 blerf8_latch
Xwle high le leb wleq wleqb vddp 0 blerf8_latch

* Remaining 21 latches as gate load on the latch clocks
Xlen 0 le 0 0 sg13_lv_nmos w=6.3u l=0.13u ng=3
Xlep vddp le vddp vddp sg13_lv_pmos w=6.3u l=0.13u ng=3
Xlebp vddp leb vddp vddp sg13_lv_pmos w=12.6u l=0.13u ng=6
Xlebn 0 leb 0 0 sg13_lv_nmos w=3.15u l=0.13u ng=3
Xwle_wire le 0 cparasitic c=40f
Xwleb_wire leb 0 cparasitic c=40f

* Decoder and wordline drivers under test
Xdec a0 a1 a2 a3 a0b a1b a2b a3b wlck en wleq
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

* Second decoder, precharge gates and 16 read latches as gate load
Xdec2n 0 wlck 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
Xdec2p vddp wlck vddp vddp sg13_lv_pmos w=1u l=0.13u
Xwlck_wire wlck 0 cparasitic c=20f
Xpch vddp pchb vddp vddp sg13_lv_pmos w=9.6u l=0.13u ng=16
Xpch_wire pchb 0 cparasitic c=12.8f
Xrlen 0 rle 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
Xrlep vddp rle vddp vddp sg13_lv_pmos w=4.8u l=0.13u ng=4
Xrlebp vddp rleb vddp vddp sg13_lv_pmos w=16u l=0.13u ng=8
Xrlebn 0 rleb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=4
Xrle_wire rle 0 cparasitic c=12.8f
Xrleb_wire rleb 0 cparasitic c=12.8f

.save v(clk_in) v(clk) v(d_in) v(d) v(a0) v(wl0) v(wl1)

.control
let sentinel = -1
let window_lo = -1e-9
let window_hi = 0.6e-9
let setup_worst = sentinel
let address_worst = sentinel
let hold_worst = sentinel
let half = rail / 2

* Try both data edges
let polarity = 0
while polarity < 2
  if polarity = 0
    alterparam dstart = 0
    alterparam dend = 1
    set old = wl0
    set new = wl1
  else
    alterparam dstart = 1
    alterparam dend = 0
    set old = wl1
    set new = wl0
  end
  let start_level = polarity * rail
  let end_level = (1 - polarity) * rail

  * Bisect each criterion on the data offset
  let criterion = 0
  while criterion < 3
    let lo = window_lo
    let hi = window_hi
    let step = 0
    while step < 10
      if step = 0
        let offset = lo
      else
        if step = 1
          let offset = hi
        else
          let offset = (lo + hi) / 2
        end
      end
      alterparam toff = $&offset
      reset
      tran 20p 7.5n
      let q_end = sentinel
      let q_high = sentinel
      let q_low = sentinel
      let old_peak = sentinel
      let new_peak = sentinel
      let clock_delay = sentinel
      let data_delay = sentinel
      meas tran q_end find v(a0) at=7.4e-9
      meas tran q_high max v(a0) from=3e-9 to=7.5e-9
      meas tran q_low min v(a0) from=3e-9 to=7.5e-9
      meas tran old_peak max v($old) from=3e-9 to=7.5e-9
      meas tran new_peak max v($new) from=3e-9 to=7.5e-9
      meas tran clock_delay trig v(clk_in) val=$&half rise=1 targ v(clk) val=$&half rise=1
      meas tran data_delay trig v(d_in) val=$&half cross=1 targ v(d) val=$&half cross=1
      if q_end = sentinel or q_high = sentinel or q_low = sentinel or old_peak = sentinel or new_peak = sentinel or clock_delay = sentinel or data_delay = sentinel
        echo "Error: latch bench measure missing"
        quit 1
      end

      * Judge the run, early data passes setup and late data passes hold
      let glitch = q_high - q_low
      if criterion = 0
        let early_ok = abs(q_end - end_level) lt 0.1 * rail
      end
      if criterion = 1
        let early_ok = (old_peak lt 0.1 * rail) and (new_peak gt 0.9 * rail)
      end
      if criterion = 2
        let early_ok = not ((glitch lt 0.1 * rail) and (new_peak lt 0.1 * rail))
      end
      if step = 0 and not early_ok
        echo "Error: criterion $&criterion fails at the early end of the window"
        quit 1
      end
      if step = 1 and early_ok
        echo "Error: criterion $&criterion passes at the late end of the window"
        quit 1
      end
      if step > 1
        if early_ok
          let lo = offset
        else
          let hi = offset
        end
      end
      let step = step + 1
    end

    * Convert the boundary to pin offsets
    let boundary = (lo + hi) / 2 + data_delay - clock_delay
    echo "polarity $&polarity criterion $&criterion boundary $&boundary"
    if criterion = 0
      let setup_here = -boundary
      if setup_here > setup_worst or setup_worst = sentinel
        let setup_worst = setup_here
      end
    end
    if criterion = 1
      let address_here = -boundary
      if address_here > address_worst or address_worst = sentinel
        let address_worst = address_here
      end
    end
    if criterion = 2
      if boundary > hold_worst or hold_worst = sentinel
        let hold_worst = boundary
      end
    end
    let criterion = criterion + 1
  end
  let polarity = polarity + 1
end

* Report at the pins
let setup_ns = setup_worst * 1e9
let address_setup_ns = address_worst * 1e9
let hold_ns = hold_worst * 1e9
echo "setup_ns = $&setup_ns"
echo "address_setup_ns = $&address_setup_ns"
echo "hold_ns = $&hold_ns"
if hold_ns > 0
  echo "Error: hold time at the pins is positive"
  quit 1
end
.endc
.end
