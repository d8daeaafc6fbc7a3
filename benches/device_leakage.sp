* sg13_lv device leakage and drive per micron
.param vdd=1.2

* off devices, 10 um wide
Vdn dn 0 {vdd}
Xoffn dn 0 0 0 sg13_lv_nmos w=10u l=0.13u
Vdp dp 0 0
Xoffp dp vdd_node vdd_node vdd_node sg13_lv_pmos w=10u l=0.13u
Vdd vdd_node 0 {vdd}

* off devices with a longer channel
Vdnl dnl 0 {vdd}
Xoffnl dnl 0 0 0 sg13_lv_nmos w=10u l=0.5u
Vdpl dpl 0 0
Xoffpl dpl vdd_node vdd_node vdd_node sg13_lv_pmos w=10u l=0.5u

* on devices, 10 um wide
Vdon don 0 {vdd}
Xonn don vdd_node 0 0 sg13_lv_nmos w=10u l=0.13u
Vdop dop 0 0
Xonp dop 0 vdd_node vdd_node sg13_lv_pmos w=10u l=0.13u

.control
op
let ioff_n = -i(Vdn) / 10 * 1e9
let ioff_p = i(Vdp) / 10 * 1e9
let ioff_n_long = -i(Vdnl) / 10 * 1e9
let ioff_p_long = i(Vdpl) / 10 * 1e9
let ion_n = -i(Vdon) / 10 * 1e6
let ion_p = i(Vdop) / 10 * 1e6
* leakage in nA per um, drive in uA per um
echo "ioff_n_na_per_um = $&ioff_n"
echo "ioff_p_na_per_um = $&ioff_p"
echo "ioff_n_long_na_per_um = $&ioff_n_long"
echo "ioff_p_long_na_per_um = $&ioff_p_long"
echo "ion_n_ua_per_um = $&ion_n"
echo "ion_p_ua_per_um = $&ion_p"
.endc
.end
