* Kit cell leakage for the sequencer budget
.param vdd=1.2

* cells in their sleep states, each on its own supply
Vflop vflop 0 {vdd}
Xflop flop_q flop_qn 0 vflop vflop vflop 0 sg13g2_dfrbp_1
Vflopq vflopq 0 {vdd}
Xflopq flopq_q 0 0 vflopq vflopq 0 sg13g2_dfrbpq_1
Vand2 vand2 0 {vdd}
Xand2 and2_x 0 0 vand2 0 sg13g2_and2_2
Vand1 vand1 0 {vdd}
Xand1 and1_x 0 0 vand1 0 sg13g2_and2_1
Vinv vinv 0 {vdd}
Xinv inv_y 0 vinv 0 sg13g2_inv_1

.control
tran 0.1n 20n
meas tran flop_current avg i(Vflop) from=10n to=20n
meas tran flopq_current avg i(Vflopq) from=10n to=20n
meas tran and2_2_current avg i(Vand2) from=10n to=20n
meas tran and2_1_current avg i(Vand1) from=10n to=20n
meas tran inv_current avg i(Vinv) from=10n to=20n
let dfrbp_1_na = -flop_current * 1e9
let dfrbpq_1_na = -flopq_current * 1e9
let and2_2_na = -and2_2_current * 1e9
let and2_1_na = -and2_1_current * 1e9
let inv_1_na = -inv_current * 1e9
echo "dfrbp_1_na = $&dfrbp_1_na"
echo "dfrbpq_1_na = $&dfrbpq_1_na"
echo "and2_2_na = $&and2_2_na"
echo "and2_1_na = $&and2_1_na"
echo "inv_1_na = $&inv_1_na"
.endc
.end
