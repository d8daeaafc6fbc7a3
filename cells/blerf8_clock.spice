* blerf8 periphery clock

.subckt blerf8_clock CLK REQ WLCK LE LEB PCHB RLE RLEB VDDP VSS

* Close the latches on the first stage
XMLEP1 LEP CLK VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 $ series pull-up only opens the latches, so it may be slow
XMLEP2 LE DLY LEP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 $ series pull-up only opens the latches, so it may be slow
XMLEN1 LE CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ closes 27 latches fast enough to beat the data at ff, -40 C
XMLEN2 LE DLY VSS VSS sg13_lv_nmos w=1u l=0.13u $ only holds LE low once CLK has fallen

* Complement the latch clock
XMLBP LEB LE VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 $ 27 latch gates and their wire
XMLBN LEB LE VSS VSS sg13_lv_nmos w=2u l=0.13u $ 27 latch gates and their wire

* Drive the precharge gates
XMPCP PCHB LE VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2 $ 16 precharge gates and 64 um of wire off well before RWL rises
XMPCN PCHB LE VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ turns the precharge on after the delayed clock

* Buffer the wordline clock
XMC1P CKB CLK VDDP VDDP sg13_lv_pmos w=2u l=0.13u $ first stage, a light load on the CLK pin
XMC1N CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u $ first stage, a light load on the CLK pin
XMC2P WLCK CKB VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 $ two decoders, the read latch clock and the delay line
XMC2N WLCK CKB VSS VSS sg13_lv_nmos w=2u l=0.13u $ two decoders, the read latch clock and the delay line

* Gate the read latch clock
XMRAP RLEB WLCK VDDP VDDP sg13_lv_pmos w=2u l=0.13u $ parallel pull-up closes 16 read latches
XMRBP RLEB REQ VDDP VDDP sg13_lv_pmos w=2u l=0.13u $ parallel pull-up closes 16 read latches
XMRAN RLEB WLCK RN VSS sg13_lv_nmos w=2u l=0.13u $ series stack twice the width
XMRBN RN REQ VSS VSS sg13_lv_nmos w=2u l=0.13u $ series stack twice the width
XMRLP RLE RLEB VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2 $ 16 read latch gates and 64 um of wire
XMRLN RLE RLEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ 16 read latch gates and 64 um of wire

* Delay the clock fall
XMD1P D1 WLCK VDDP VDDP sg13_lv_pmos w=0.3u l=0.4u $ long channel sets the delay that lets the wordlines fall first
XMD1N D1 WLCK VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ long channel sets the delay that lets the wordlines fall first
XMD2P D2 D1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.4u $ delay stage
XMD2N D2 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ delay stage
XMD3P D3 D2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.4u $ delay stage
XMD3N D3 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ delay stage
XMD4P DLY D3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ drives the two NOR inputs
XMD4N DLY D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the two NOR inputs
.ends blerf8_clock
