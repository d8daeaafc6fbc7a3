* blerf8 read latch

.subckt blerf8_read_latch D LE LEB CLAMP Q VDDP VSS

* Clocked input inverter
XMIP1 IP D VDDP VDDP sg13_lv_pmos w=1u l=0.13u $ passes the sense output within the 0.3 ns budget at ss
XMIP2 X LEB IP VDDP sg13_lv_pmos w=1u l=0.13u $ clock device next to the output cuts charge sharing
XMIN2 X LE IN VSS sg13_lv_nmos w=0.5u l=0.13u $ clock device next to the output cuts charge sharing
XMIN1 IN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half the pmos for a balanced inverter

* Storage loop
XMLP Y X VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u $ small loop inverter keeps X lightly loaded
XMLN Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ small loop inverter keeps X lightly loaded
XMFP1 FP Y VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u $ minimum feedback, it only holds X
XMFP2 X LE FP VDDP sg13_lv_pmos w=0.3u l=0.13u $ off while transparent so the input never fights it
XMFN2 X LEB FN VSS sg13_lv_nmos w=0.15u l=0.13u $ off while transparent so the input never fights it
XMFN1 FN Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum feedback, it only holds X

* Output NOR with the clamp
XMOCP OP CLAMP VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 $ series pair drives 150 um of route and the clamp gate
XMOXP Q X OP VDDP sg13_lv_pmos w=4u l=0.13u ng=2 $ series pair drives 150 um of route and the clamp gate
XMOXN Q X VSS VSS sg13_lv_nmos w=1u l=0.13u $ pulls 40 fF of route low within budget at ss
XMOCN Q CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ only holds Q at 0 while clamped, also with VDDP collapsed
.ends blerf8_read_latch
