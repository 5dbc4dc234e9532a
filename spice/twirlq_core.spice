* twirlq_core: front end, down-shifter, toggle flip-flop and latch with trim
.include twirlq_frontend.spice
.include twirlq_shifter.spice
.include twirlq_tff.spice
.include twirlq_latch.spice
.subckt twirlq_core ANODE IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 BIT VDDHV VDD VSS

xfe ANODE IBIAS ibq det VDDHV VSS twirlq_frontend
xls det clkt VDD VSS twirlq_shifter
xtff clkt q ibq VDD VSS twirlq_tff
xlat q CLK TRIM0 TRIM1 TRIM2 TRIM3 BIT ibq VDD VSS twirlq_latch

* estimated wire loads until the core is drawn, about 0.2 fF/um of Metal2 with vias
* det: 20 um from the 3.3 V island to the shifter
Cw_det det VSS 4f
* clkt: 15 um, shifter to flip-flop
Cw_clkt clkt VSS 3f
* q: 40 um across to the latch input
Cw_q q VSS 8f
* ibq: 100 um, front end to flip-flop and latch mirrors
Cw_ibq ibq VSS 20f
* CLK and BIT: 20 um each to the core's edge
Cw_clk CLK VSS 4f
Cw_bit BIT VSS 4f

.ends twirlq_core
