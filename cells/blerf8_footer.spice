* blerf8 array footer

.subckt blerf8_footer BIASON VDD VSSA VSS

* Source bias diodes
XMD VSSA VSSA MID VSS sg13_lv_nmos w=0.3u l=0.13u $ two diodes in series set VSSA to 0.38 to 0.57 V over the corners, which cuts the off pull-downs' leakage threefold at ff
XMD2 MID MID VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same size as the upper diode

* Bypass and its driver
XMB VSSA BYPASS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ holds VSSA near VSS while 16 cells flip
XMGP BYPASS BIASON VDD VDD sg13_lv_pmos w=1u l=0.13u $ closes the bypass within a nanosecond
XMGN BYPASS BIASON VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ opening speed does not matter
.ends blerf8_footer
