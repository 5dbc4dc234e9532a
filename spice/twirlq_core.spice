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

.ends twirlq_core
