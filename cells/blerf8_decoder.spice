* blerf8 row decoder

.subckt blerf8_decoder_predecode SA SB P VDDP VSS
XMAP PB SA VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up, settles in the low phase
XMBP PB SB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up, settles in the low phase
XMAN PB SA PN VSS sg13_lv_nmos w=0.6u l=0.13u $ series stack twice the width
XMBN PN SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ series stack twice the width
XMOP P PB VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ four row gates and 48 um of wire
XMON P PB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ four row gates and 48 um of wire
Xwire P VSS cparasitic c=9.6f $ 48 um of predecode line along 16 rows
.ends blerf8_decoder_predecode

.subckt blerf8_decoder_row PA PB G WLB VDDP VSS
XMAP WLB PA VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ address inputs settle early, minimum pull-up
XMBP WLB PB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ address inputs settle early, minimum pull-up
XMGP WLB G VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ ends the wordline pulse at the clock fall
XMGN WLB G N2 VSS sg13_lv_nmos w=1.5u l=0.13u $ late input at the output, stack of three sized for the wordline rise
XMBN N2 PB N1 VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three sized for the wordline rise
XMAN N1 PA VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three sized for the wordline rise
.ends blerf8_decoder_row

.subckt blerf8_decoder A0 A1 A2 A3 A0B A1B A2B A3B CK EN WLEQ
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDDP VSS

* Predecode the low address pair
XPA0 A0B A1B PA0 VDDP VSS blerf8_decoder_predecode
XPA1 A0 A1B PA1 VDDP VSS blerf8_decoder_predecode
XPA2 A0B A1 PA2 VDDP VSS blerf8_decoder_predecode
XPA3 A0 A1 PA3 VDDP VSS blerf8_decoder_predecode

* Predecode the high address pair
XPB0 A2B A3B PB0 VDDP VSS blerf8_decoder_predecode
XPB1 A2 A3B PB1 VDDP VSS blerf8_decoder_predecode
XPB2 A2B A3 PB2 VDDP VSS blerf8_decoder_predecode
XPB3 A2 A3 PB3 VDDP VSS blerf8_decoder_predecode

* Gate the wordline clock
XMGCP GB CK VDDP VDDP sg13_lv_pmos w=1u l=0.13u $ parallel pull-up ends the pulse at the clock fall
XMGEP GB EN VDDP VDDP sg13_lv_pmos w=1u l=0.13u $ parallel pull-up
XMGWP GB WLEQ VDDP VDDP sg13_lv_pmos w=1u l=0.13u $ parallel pull-up
XMGCN GB CK GN2 VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ clock at the output, stack of three on the critical rise
XMGEN GN2 EN GN1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ stack of three on the critical rise
XMGWN GN1 WLEQ VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ stack of three on the critical rise
XMGOP G GB VDDP VDDP sg13_lv_pmos w=8u l=0.13u ng=4 $ 16 row gates and 48 um of wire on the critical rise
XMGON G GB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ 16 row gates and 48 um of wire at the clock fall
Xwire G VSS cparasitic c=9.6f $ 48 um of gated clock line along 16 rows

* Decode the rows
XR0 PA0 PB0 G WLB0 VDDP VSS blerf8_decoder_row
XR1 PA1 PB0 G WLB1 VDDP VSS blerf8_decoder_row
XR2 PA2 PB0 G WLB2 VDDP VSS blerf8_decoder_row
XR3 PA3 PB0 G WLB3 VDDP VSS blerf8_decoder_row
XR4 PA0 PB1 G WLB4 VDDP VSS blerf8_decoder_row
XR5 PA1 PB1 G WLB5 VDDP VSS blerf8_decoder_row
XR6 PA2 PB1 G WLB6 VDDP VSS blerf8_decoder_row
XR7 PA3 PB1 G WLB7 VDDP VSS blerf8_decoder_row
XR8 PA0 PB2 G WLB8 VDDP VSS blerf8_decoder_row
XR9 PA1 PB2 G WLB9 VDDP VSS blerf8_decoder_row
XR10 PA2 PB2 G WLB10 VDDP VSS blerf8_decoder_row
XR11 PA3 PB2 G WLB11 VDDP VSS blerf8_decoder_row
XR12 PA0 PB3 G WLB12 VDDP VSS blerf8_decoder_row
XR13 PA1 PB3 G WLB13 VDDP VSS blerf8_decoder_row
XR14 PA2 PB3 G WLB14 VDDP VSS blerf8_decoder_row
XR15 PA3 PB3 G WLB15 VDDP VSS blerf8_decoder_row
.ends blerf8_decoder
