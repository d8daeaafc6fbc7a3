* blerf8 column slice

.include blerf8_bitcell.spice

.subckt blerf8_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PCHB D RDO VDD VDDP VSSA VSS

* Bit cells
X0 WWL0 WBL WBLB RWL0 RBL VDD VSSA VSS blerf8_bitcell
X1 WWL1 WBL WBLB RWL1 RBL VDD VSSA VSS blerf8_bitcell
X2 WWL2 WBL WBLB RWL2 RBL VDD VSSA VSS blerf8_bitcell
X3 WWL3 WBL WBLB RWL3 RBL VDD VSSA VSS blerf8_bitcell
X4 WWL4 WBL WBLB RWL4 RBL VDD VSSA VSS blerf8_bitcell
X5 WWL5 WBL WBLB RWL5 RBL VDD VSSA VSS blerf8_bitcell
X6 WWL6 WBL WBLB RWL6 RBL VDD VSSA VSS blerf8_bitcell
X7 WWL7 WBL WBLB RWL7 RBL VDD VSSA VSS blerf8_bitcell
X8 WWL8 WBL WBLB RWL8 RBL VDD VSSA VSS blerf8_bitcell
X9 WWL9 WBL WBLB RWL9 RBL VDD VSSA VSS blerf8_bitcell
X10 WWL10 WBL WBLB RWL10 RBL VDD VSSA VSS blerf8_bitcell
X11 WWL11 WBL WBLB RWL11 RBL VDD VSSA VSS blerf8_bitcell
X12 WWL12 WBL WBLB RWL12 RBL VDD VSSA VSS blerf8_bitcell
X13 WWL13 WBL WBLB RWL13 RBL VDD VSSA VSS blerf8_bitcell
X14 WWL14 WBL WBLB RWL14 RBL VDD VSSA VSS blerf8_bitcell
X15 WWL15 WBL WBLB RWL15 RBL VDD VSSA VSS blerf8_bitcell

* Read precharge and keeper
XMP RBL PCHB VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ restores RBL well inside the low phase
XMK RBL RDO VDDP VDD sg13_lv_pmos w=0.15u l=0.5u $ outruns 15 leaking stacks at ff, yields to one cell at ss

* Sense, trip point high
XMSP RDO RBL VDDP VDD sg13_lv_pmos w=0.8u l=0.13u $ strong pull-up puts the trip well above mid-rail
XMSN RDO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak pull-down keeps the trip high

* Write driver
XMWBP WBLB D VDDP VDD sg13_lv_pmos w=0.8u l=0.13u $ lifts the low node of the cell through the access device
XMWBN WBLB D VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ pulls the high node down against the pull-up
XMWP WBL WBLB VDDP VDD sg13_lv_pmos w=0.8u l=0.13u $ mirrors the WBLB driver
XMWN WBL WBLB VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ mirrors the WBLB driver
.ends blerf8_column
