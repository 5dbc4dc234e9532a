* twirlq SPAD front end: passive quench, hold-off one-shot and active recharge
.subckt twirlq_frontend ANODE IBIAS ibq det VDDHV VSS

* passive quench
XRQ ANODE VSS VSS rhigh w=0.5u l=68u  $ 200 kOhm typ, 130 kOhm at bcs and 85 C, far above the 29 kOhm latching limit

* bias
* The timer kicks IBIAS at every event, so the ibq copy takes its gate through a low-pass.
* Its resistor is a MOS channel because an rhigh on this gate-only node let the operating point run away on some mismatch seeds.
XNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ W/L of 4 keeps the ibq copy saturated down to 0.35 V at ss_cold, long L for matching
XCB IBIAS VSS cap_cmim w=6u l=6u  $ 55 fF, holds the diode node against the timer's kick
XRF IBIAS VDDHV qbias VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long channel at full gate drive, about 130 kOhm
XCF qbias VSS cap_cmim w=10u l=10u  $ 150 fF, 20 ns with the channel
XNQ ibq qbias VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same as the diode

* anode sense
XPS sense ANODE VDDHV VDDHV sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, threshold near 1.2 V, far above the 0.3 V an avalanche leaves during recharge
XNS sense ANODE VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x the PMOS width for the low threshold
XPH high sense VDDHV VDDHV sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives the timer switch and reset
XNH high sense VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ fast fall starts the timer reset

* hold-off timer
* The switch sits below the mirror so that the mirror drain does not jump when the ramp starts.
XPT timer high VDDHV VDDHV sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ fast reset, releases the recharge about 0.45 ns after re-arm
XNT timer IBIAS mid VSS sg13_hv_nmos w=8.4u l=1u as=2.856p ad=2.856p ps=18.48u pd=18.48u  $ 2.1x the diode's W/L, about 21 uA, 1u long for less drain capacitance on the timer
XNW mid high VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ wide, a few mV at 21 uA
XNF timer expired mid VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ snaps the timer low once expired rises
XCT timer VSS cap_cmim w=3.6u l=3.6u  $ 21 fF, most of the timer node, so the kit cap sets the hold-off
XPE expired timer VDDHV VDDHV sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ threshold near mid-rail
XNE expired timer VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ threshold near mid-rail

* detection output, high while the anode is high and the timer has not expired
XPD1 det_mid sense VDDHV VDDHV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair sized for the shifter input and wire
XPD2 det expired det_mid VDDHV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair sized for the shifter input and wire
XND1 det sense VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the fall is not timed
XND2 det expired VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the fall is not timed

* recharge
XPB gate_b expired VDDHV VDDHV sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ gate_b rising releases the recharge
XNBF gate_b expired VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ turn-on delay only shifts the dead time
XPG rgate gate_b VDDHV VDDHV sg13_hv_pmos w=2.5u l=0.4u as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ turn-on delay only shifts the dead time
XNG rgate gate_b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ fast release
XNR ANODE rgate VSS VSS sg13_hv_nmos w=11u l=0.45u as=3.74p ad=3.74p ps=22.68u pd=22.68u  $ about 130 Ohm, anode 2.9 V to 0.3 V in 0.6 ns
.ends twirlq_frontend
