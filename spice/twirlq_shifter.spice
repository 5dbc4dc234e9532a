* twirlq down-shifter, det on the VDDHV swing to clkt on VDD
.subckt twirlq_shifter det clkt VDD VSS

* thick-oxide input inverter on VDD
XMN1 detb det VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ min L, 3 V gate drive makes the detection edge fast
XMP1 detb det VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ wide, only 1.08 V of gate drive at ss_cold

* clock buffer
XMN2 clkb1 detb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ high threshold, catches the slow detb rise early
XMP2 clkb1 detb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak, light load on detb
XMN3 clkb2 clkb1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ taper
XMP3 clkb2 clkb1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ taper
XMN4 clkt clkb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sub-100 ps edges into the flip-flop clock load
XMP4 clkt clkb2 VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ sub-100 ps edges into the flip-flop clock load
.ends
