* blerf8 input latch

.subckt blerf8_latch D LE LEB Q QB VDDP VSS

* Delay the input
XMD1P DA D VDDP VDDP sg13_lv_pmos w=0.3u l=0.3u $ long channel slows the data so the closing clock wins at ff, -40 C
XMD1N DA D VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ long channel slows the data so the closing clock wins at ff, -40 C
XMD2P DB DA VDDP VDDP sg13_lv_pmos w=0.3u l=0.3u $ second delay stage restores the polarity
XMD2N DB DA VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ second delay stage restores the polarity

* Clocked input inverter
XMIP1 IP DB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos for a balanced inverter
XMIP2 X LEB IP VDDP sg13_lv_pmos w=0.6u l=0.13u $ clock device next to the output cuts charge sharing
XMIN2 X LE IN VSS sg13_lv_nmos w=0.3u l=0.13u $ clock device next to the output cuts charge sharing
XMIN1 IN DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum stack, setup is plentiful

* Storage loop
XMLP Y X VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u $ small loop inverter keeps X lightly loaded
XMLN Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ small loop inverter keeps X lightly loaded
XMFP1 FP Y VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u $ minimum feedback, it only holds X
XMFP2 X LE FP VDDP sg13_lv_pmos w=0.3u l=0.13u $ off while transparent so the input never fights it
XMFN2 X LEB FN VSS sg13_lv_nmos w=0.15u l=0.13u $ off while transparent so the input never fights it
XMFN1 FN Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum feedback, it only holds X

* Output buffers
XMQP Q X VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ drives two predecode gates and their wire
XMQN Q X VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives two predecode gates and their wire
XMBP QB Y VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ matches the Q buffer
XMBN QB Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ matches the Q buffer
.ends blerf8_latch
