* blerf8 wordline drivers

.subckt blerf8_wordline_driver_line WLB WL WLOFF VDDP VSS
XMP WL WLB VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2 $ 32 access gates and 64 um of wire at 90% within budget at ss
XMN WL WLB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ pulls the wordline off before the delayed clock at ff
XMC WL WLOFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ only holds an idle line, so small to keep its leakage low
.ends blerf8_wordline_driver_line

.subckt blerf8_wordline_driver WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLOFF VDDP VSS
X0 WLB0 WL0 WLOFF VDDP VSS blerf8_wordline_driver_line
X1 WLB1 WL1 WLOFF VDDP VSS blerf8_wordline_driver_line
X2 WLB2 WL2 WLOFF VDDP VSS blerf8_wordline_driver_line
X3 WLB3 WL3 WLOFF VDDP VSS blerf8_wordline_driver_line
X4 WLB4 WL4 WLOFF VDDP VSS blerf8_wordline_driver_line
X5 WLB5 WL5 WLOFF VDDP VSS blerf8_wordline_driver_line
X6 WLB6 WL6 WLOFF VDDP VSS blerf8_wordline_driver_line
X7 WLB7 WL7 WLOFF VDDP VSS blerf8_wordline_driver_line
X8 WLB8 WL8 WLOFF VDDP VSS blerf8_wordline_driver_line
X9 WLB9 WL9 WLOFF VDDP VSS blerf8_wordline_driver_line
X10 WLB10 WL10 WLOFF VDDP VSS blerf8_wordline_driver_line
X11 WLB11 WL11 WLOFF VDDP VSS blerf8_wordline_driver_line
X12 WLB12 WL12 WLOFF VDDP VSS blerf8_wordline_driver_line
X13 WLB13 WL13 WLOFF VDDP VSS blerf8_wordline_driver_line
X14 WLB14 WL14 WLOFF VDDP VSS blerf8_wordline_driver_line
X15 WLB15 WL15 WLOFF VDDP VSS blerf8_wordline_driver_line
.ends blerf8_wordline_driver
