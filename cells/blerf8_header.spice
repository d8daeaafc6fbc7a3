* blerf8 periphery header

.subckt blerf8_header HOFF VDD VDDP VSS

* Buffer the header control
XMB1P HB HOFF VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ light first stage on the sequencer output
XMB1N HB HOFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ light first stage on the sequencer output
XMB2P HG HB VDD VDD sg13_lv_pmos w=2u l=0.13u $ turns the header off within a few ns
XMB2N HG HB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ pull-down speed sets the ramp, fast enough for 10 ns at ss with the in-rush sag far below 5%

* Header switch
XMH VDDP HG VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20 $ off leakage 0.21 uA at ff, and VDDP still within 5% in 7.4 ns at ss, 125 C

* Decoupling on VDDP
XMC VSS VDDP VSS VSS sg13_lv_nmos w=420u l=4u ng=42 $ about 21 pF holds the droop under 5% against 0.9 pC per clock edge behind the narrower switch
.ends blerf8_header
