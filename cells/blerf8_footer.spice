* blerf8 array footer

.subckt blerf8_footer BIASON VDD VSSA VSS

* Source bias diode
XMD VSSA VSSA VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ sets VSSA to 0.2 to 0.45 V on the sleeping array

* Bypass and its driver
XMB VSSA BYPASS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ holds VSSA near VSS while 16 cells flip
XMGP BYPASS BIASON VDD VDD sg13_lv_pmos w=1u l=0.13u $ closes the bypass within a nanosecond
XMGN BYPASS BIASON VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ opening speed does not matter
.ends blerf8_footer
