* twirlq_trim: 4-bit cap_cmim trim array of identical unit cells on the latch integrating nodes
.subckt twirlq_trim na nb CLK TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* Bit k owns 2^k unit cells on each node. TRIMk = 1 grounds the na group and
* leaves the nb group floating, so the active load stays at 15 units.
* A floating bottom plate is precharged to VDD while CLK is low, so its switch
* never sees it below ground and the load does not depend on history.
* Every unit has its own switch, select and precharge devices, drawn as one
* cell, so a floating unit leaves the same residual on its node in every bit.

* select inverters, drawn like the unit cells
XMI0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI1 trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI1 trimb1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI2 trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI2 trimb2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI3 trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI3 trimb3 TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 0
XCa0_0 na bota0_0 cap_cmim w=1.55u l=1.55u $ 1.55u square, 3.9 fF
XMSa0_0 bota0_0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 6 kOhm at ss_cold, 25 ps with the unit
XPSa0_0 bota0_0 TRIM0 prea0_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ precharge only, minimum
XPCa0_0 prea0_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb0_0 nb botb0_0 cap_cmim w=1.55u l=1.55u
XMSb0_0 botb0_0 trimb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb0_0 botb0_0 trimb0 preb0_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb0_0 preb0_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 1
XCa1_0 na bota1_0 cap_cmim w=1.55u l=1.55u
XMSa1_0 bota1_0 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa1_0 bota1_0 TRIM1 prea1_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa1_0 prea1_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa1_1 na bota1_1 cap_cmim w=1.55u l=1.55u
XMSa1_1 bota1_1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa1_1 bota1_1 TRIM1 prea1_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa1_1 prea1_1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb1_0 nb botb1_0 cap_cmim w=1.55u l=1.55u
XMSb1_0 botb1_0 trimb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb1_0 botb1_0 trimb1 preb1_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb1_0 preb1_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb1_1 nb botb1_1 cap_cmim w=1.55u l=1.55u
XMSb1_1 botb1_1 trimb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb1_1 botb1_1 trimb1 preb1_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb1_1 preb1_1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 2
XCa2_0 na bota2_0 cap_cmim w=1.55u l=1.55u
XMSa2_0 bota2_0 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa2_0 bota2_0 TRIM2 prea2_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa2_0 prea2_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa2_1 na bota2_1 cap_cmim w=1.55u l=1.55u
XMSa2_1 bota2_1 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa2_1 bota2_1 TRIM2 prea2_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa2_1 prea2_1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa2_2 na bota2_2 cap_cmim w=1.55u l=1.55u
XMSa2_2 bota2_2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa2_2 bota2_2 TRIM2 prea2_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa2_2 prea2_2 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa2_3 na bota2_3 cap_cmim w=1.55u l=1.55u
XMSa2_3 bota2_3 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa2_3 bota2_3 TRIM2 prea2_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa2_3 prea2_3 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb2_0 nb botb2_0 cap_cmim w=1.55u l=1.55u
XMSb2_0 botb2_0 trimb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb2_0 botb2_0 trimb2 preb2_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb2_0 preb2_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb2_1 nb botb2_1 cap_cmim w=1.55u l=1.55u
XMSb2_1 botb2_1 trimb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb2_1 botb2_1 trimb2 preb2_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb2_1 preb2_1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb2_2 nb botb2_2 cap_cmim w=1.55u l=1.55u
XMSb2_2 botb2_2 trimb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb2_2 botb2_2 trimb2 preb2_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb2_2 preb2_2 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb2_3 nb botb2_3 cap_cmim w=1.55u l=1.55u
XMSb2_3 botb2_3 trimb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb2_3 botb2_3 trimb2 preb2_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb2_3 preb2_3 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 3
XCa3_0 na bota3_0 cap_cmim w=1.55u l=1.55u
XMSa3_0 bota3_0 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_0 bota3_0 TRIM3 prea3_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_0 prea3_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3_1 na bota3_1 cap_cmim w=1.55u l=1.55u
XMSa3_1 bota3_1 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_1 bota3_1 TRIM3 prea3_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_1 prea3_1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3_2 na bota3_2 cap_cmim w=1.55u l=1.55u
XMSa3_2 bota3_2 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_2 bota3_2 TRIM3 prea3_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_2 prea3_2 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3_3 na bota3_3 cap_cmim w=1.55u l=1.55u
XMSa3_3 bota3_3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_3 bota3_3 TRIM3 prea3_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_3 prea3_3 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3_4 na bota3_4 cap_cmim w=1.55u l=1.55u
XMSa3_4 bota3_4 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_4 bota3_4 TRIM3 prea3_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_4 prea3_4 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3_5 na bota3_5 cap_cmim w=1.55u l=1.55u
XMSa3_5 bota3_5 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_5 bota3_5 TRIM3 prea3_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_5 prea3_5 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3_6 na bota3_6 cap_cmim w=1.55u l=1.55u
XMSa3_6 bota3_6 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_6 bota3_6 TRIM3 prea3_6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_6 prea3_6 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCa3_7 na bota3_7 cap_cmim w=1.55u l=1.55u
XMSa3_7 bota3_7 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSa3_7 bota3_7 TRIM3 prea3_7 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCa3_7 prea3_7 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_0 nb botb3_0 cap_cmim w=1.55u l=1.55u
XMSb3_0 botb3_0 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_0 botb3_0 trimb3 preb3_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_0 preb3_0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_1 nb botb3_1 cap_cmim w=1.55u l=1.55u
XMSb3_1 botb3_1 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_1 botb3_1 trimb3 preb3_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_1 preb3_1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_2 nb botb3_2 cap_cmim w=1.55u l=1.55u
XMSb3_2 botb3_2 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_2 botb3_2 trimb3 preb3_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_2 preb3_2 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_3 nb botb3_3 cap_cmim w=1.55u l=1.55u
XMSb3_3 botb3_3 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_3 botb3_3 trimb3 preb3_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_3 preb3_3 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_4 nb botb3_4 cap_cmim w=1.55u l=1.55u
XMSb3_4 botb3_4 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_4 botb3_4 trimb3 preb3_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_4 preb3_4 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_5 nb botb3_5 cap_cmim w=1.55u l=1.55u
XMSb3_5 botb3_5 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_5 botb3_5 trimb3 preb3_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_5 preb3_5 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_6 nb botb3_6 cap_cmim w=1.55u l=1.55u
XMSb3_6 botb3_6 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_6 botb3_6 trimb3 preb3_6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_6 preb3_6 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCb3_7 nb botb3_7 cap_cmim w=1.55u l=1.55u
XMSb3_7 botb3_7 trimb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSb3_7 botb3_7 trimb3 preb3_7 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPCb3_7 preb3_7 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* The array's two spare slots hold a unit on each node with its bottom plate
* grounded, which keeps the unit cells' surroundings the same.
XCad na VSS cap_cmim w=1.55u l=1.55u
XCbd nb VSS cap_cmim w=1.55u l=1.55u
.ends twirlq_trim
