* Kit cell leakage for the sequencer budget
.param vdd=1.2

* Cells in their sleep states, each on its own supply
* The clamp gate sees CLAMP = 1 and RDL held at 0, the clamp buffer a 1 at its input.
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
Vnor2b vnor2b 0 {vdd}
Xnor2b nor2b_y vnor2b 0 vnor2b 0 sg13g2_nor2b_1
Vbuf vbuf 0 {vdd}
Xbuf buf_x vbuf vbuf 0 sg13g2_buf_1
Vtie vtie 0 {vdd}
Xtie tie_hi vtie 0 sg13g2_tiehi

.control
tran 0.1n 20n
* Measure each supply, failing on a measure that kept its old value
let flop_current = 1
meas tran flop_current avg i(Vflop) from=10n to=20n
if flop_current > 0
  echo "Error: measure flop_current failed"
  quit 1
end
let flopq_current = 1
meas tran flopq_current avg i(Vflopq) from=10n to=20n
if flopq_current > 0
  echo "Error: measure flopq_current failed"
  quit 1
end
let and2_2_current = 1
meas tran and2_2_current avg i(Vand2) from=10n to=20n
if and2_2_current > 0
  echo "Error: measure and2_2_current failed"
  quit 1
end
let and2_1_current = 1
meas tran and2_1_current avg i(Vand1) from=10n to=20n
if and2_1_current > 0
  echo "Error: measure and2_1_current failed"
  quit 1
end
let inv_current = 1
meas tran inv_current avg i(Vinv) from=10n to=20n
if inv_current > 0
  echo "Error: measure inv_current failed"
  quit 1
end
let nor2b_current = 1
meas tran nor2b_current avg i(Vnor2b) from=10n to=20n
if nor2b_current > 0
  echo "Error: measure nor2b_current failed"
  quit 1
end
let buf_current = 1
meas tran buf_current avg i(Vbuf) from=10n to=20n
if buf_current > 0
  echo "Error: measure buf_current failed"
  quit 1
end
let tie_current = 1
meas tran tie_current avg i(Vtie) from=10n to=20n
if tie_current > 0
  echo "Error: measure tie_current failed"
  quit 1
end
let dfrbp_1_na = -flop_current * 1e9
let dfrbpq_1_na = -flopq_current * 1e9
let and2_2_na = -and2_2_current * 1e9
let and2_1_na = -and2_1_current * 1e9
let inv_1_na = -inv_current * 1e9
let nor2b_1_na = -nor2b_current * 1e9
let buf_1_na = -buf_current * 1e9
let tiehi_na = -tie_current * 1e9
echo "dfrbp_1_na = $&dfrbp_1_na"
echo "dfrbpq_1_na = $&dfrbpq_1_na"
echo "and2_2_na = $&and2_2_na"
echo "and2_1_na = $&and2_1_na"
echo "inv_1_na = $&inv_1_na"
echo "nor2b_1_na = $&nor2b_1_na"
echo "buf_1_na = $&buf_1_na"
echo "tiehi_na = $&tiehi_na"
.endc
.end
