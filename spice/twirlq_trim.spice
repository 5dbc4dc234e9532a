* twirlq_trim: 4-bit cap_cmim trim array on the latch integrating nodes
.subckt twirlq_trim na nb CLK TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* Bit k owns 2^k units on each node. TRIMk = 1 grounds the na group and
* leaves the nb group floating, so the active load stays at 15 units.
* A floating group is precharged to VDD while CLK is low, so its switch never
* sees a bottom plate below ground and the load does not depend on history.
* Switches and select PMOS scale with the unit count to keep the off-state
* parasitic per unit the same in every bit, which keeps the steps even.

* bit 0
XMI0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCa0_0 na bota0 cap_cmim w=2u l=2u $ minimum cmim, 6.3 fF unit
XMSa0 bota0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5u per unit, RC far below 100 ps
XPCa0 prea0 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSa0 bota0 TRIM0 prea0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.15u per unit
XCb0_0 nb botb0 cap_cmim w=2u l=2u
XMSb0 botb0 trimb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCb0 preb0 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSb0 botb0 trimb0 preb0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 1
XMI1 trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1 trimb1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCa1_0 na bota1 cap_cmim w=2u l=2u
XCa1_1 na bota1 cap_cmim w=2u l=2u
XMSa1 bota1 TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCa1 prea1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSa1 bota1 TRIM1 prea1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCb1_0 nb botb1 cap_cmim w=2u l=2u
XCb1_1 nb botb1 cap_cmim w=2u l=2u
XMSb1 botb1 trimb1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCb1 preb1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSb1 botb1 trimb1 preb1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 2
XMI2 trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI2 trimb2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCa2_0 na bota2 cap_cmim w=2u l=2u
XCa2_1 na bota2 cap_cmim w=2u l=2u
XCa2_2 na bota2 cap_cmim w=2u l=2u
XCa2_3 na bota2 cap_cmim w=2u l=2u
XMSa2 bota2 TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCa2 prea2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSa2 bota2 TRIM2 prea2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCb2_0 nb botb2 cap_cmim w=2u l=2u
XCb2_1 nb botb2 cap_cmim w=2u l=2u
XCb2_2 nb botb2 cap_cmim w=2u l=2u
XCb2_3 nb botb2 cap_cmim w=2u l=2u
XMSb2 botb2 trimb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCb2 preb2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSb2 botb2 trimb2 preb2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit 3
XMI3 trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI3 trimb3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCa3_0 na bota3 cap_cmim w=2u l=2u
XCa3_1 na bota3 cap_cmim w=2u l=2u
XCa3_2 na bota3 cap_cmim w=2u l=2u
XCa3_3 na bota3 cap_cmim w=2u l=2u
XCa3_4 na bota3 cap_cmim w=2u l=2u
XCa3_5 na bota3 cap_cmim w=2u l=2u
XCa3_6 na bota3 cap_cmim w=2u l=2u
XCa3_7 na bota3 cap_cmim w=2u l=2u
XMSa3 bota3 TRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPCa3 prea3 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSa3 bota3 TRIM3 prea3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCb3_0 nb botb3 cap_cmim w=2u l=2u
XCb3_1 nb botb3 cap_cmim w=2u l=2u
XCb3_2 nb botb3 cap_cmim w=2u l=2u
XCb3_3 nb botb3 cap_cmim w=2u l=2u
XCb3_4 nb botb3 cap_cmim w=2u l=2u
XCb3_5 nb botb3 cap_cmim w=2u l=2u
XCb3_6 nb botb3 cap_cmim w=2u l=2u
XCb3_7 nb botb3 cap_cmim w=2u l=2u
XMSb3 botb3 trimb3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPCb3 preb3 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSb3 botb3 trimb3 preb3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends twirlq_trim
