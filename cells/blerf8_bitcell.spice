* blerf8 8T bit cell

* Half cell
.subckt blerf8_bitcell_half OUT IN BL WL VDD VSSA VSS
XMU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.4u $ weakest pull-up for write at sf, L of 0.4 um cuts its sleep leakage from 1.5 to 0.6 nA at ff
XMD OUT IN VSSA VSS sg13_lv_nmos w=0.3u l=0.13u $ twice the pull-up, holds the low node in sleep
XMA BL WL OUT VSS sg13_lv_nmos w=0.3u l=0.13u $ overpowers the pull-up at sf, -40 C
.ends blerf8_bitcell_half

.subckt blerf8_bitcell WWL WBL WBLB RWL RBL VDD VSSA VSS

* Write cell
XL Q QB WBL WWL VDD VSSA VSS blerf8_bitcell_half
XR QB Q WBLB WWL VDD VSSA VSS blerf8_bitcell_half

* Read stack
XMRA RBL RWL RS VSS sg13_lv_nmos w=0.3u l=0.13u $ discharges the read bitline fast enough at ss
XMRD RS Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matches the access device of the stack
.ends blerf8_bitcell
