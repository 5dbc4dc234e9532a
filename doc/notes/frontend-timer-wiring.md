# Timer wiring lengthened the dead time

**Seen.** The first drawn front end gave 7.73 to 7.75 ns of dead time on its extracted netlist at tt, ss_cold and ff_hot, against 6.25 to 6.38 ns on the schematic and the 8 ns limit.

**Cause.** The hold-off is the timer node's capacitance charged by about 21 uA to an inverter threshold. The first cut placed devices in rows with routing channels between them, and the timer net crossed three channels, which added 12.6 fF to XCT's 21 fF. That wiring would also have stood in for XCT if the capacitor were left out.

**Fix.** The timer cluster (XNT, XNF, XNW, XPT, XPE, XNE) is drawn tight with XCT right under it, which brings the timer wiring to 6.1 fF. The extracted dead time is now 6.54 ns at tt, 6.50 ns at ss_cold and 6.53 ns at ff_hot, 0.12 to 0.28 ns above the schematic, and with XCT left out of the layout the anode never re-arms at any of the three corners.

**Runs.** The dead_time deck on the extracted front end and shifter at tt, ss_cold and ff_hot, with and without XCT in the layout, through `signoff sim` on a scratch analog configuration.
