* twirlq TSPC toggle flip-flop with current-starved q stage
.subckt twirlq_tff clkt q ibq VDD VSS

* input stage, transparent while clkt is low
XMP1 n1 state VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ settles a within a 0.5 ns low phase
XMP2 a clkt n1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ narrow, leaks less than MN1
XMN1 a state VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wide, holds a low against MP2 leakage at ff_hot

* precharge and evaluate
XMP3 b clkt VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharge in a 0.5 ns low phase
XMN2 b a n2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ fast b fall, first half of the rising path
XMN3 n2 clkt VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches MN2
XMPK b state VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper, b stays high through long high phases

* output stage
XMP4 state b VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ strong, shortens the two-stage rising path
XMN4 state clkt n3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1 um for matching and a fast state fall; at 0.45 um the drawn wiring on state slowed it by 40 to 120 ps
XMN5 n3 b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches MN4

* state keeper and q-stage driver
XMN6 stateb state VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  $ N/P ratio trims q rise against fall delay
XMP6 stateb state VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ fast stateb edges into the switch gates
XMN7 state stateb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, state is static while clkt is low
XMP7 state stateb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, overdriven by MP4 and MN4/MN5

* bias
XMPD ibq ibq VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA, size the latch tail mirror against it
XMPB nbias ibq VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 20 uA into the NMOS diode
XMND nbias nbias VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1 m=4 as=0.085p ad=0.085p ps=1.18u pd=1.18u  $ four units of MNS, Vgs near VDD/2 to match MNS Vds; one unit alone gave 7.8 mV of Vt sigma
XMPB2 mbias ibq VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 20 uA for the pull-up reference
XMNM mbias mbias VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long L, MNB ratio holds over VDD
XMNB pbias mbias VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matches MNM
XMPBD pbias pbias VDD VDD sg13_lv_pmos w=0.8u l=0.4u ng=1 m=4 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ four units of MPS, short L keeps MPS channel charge small
XMCI VDD ibq VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ decoupling, q-edge kickback
XMCN VSS nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ decoupling, q-edge kickback
XMCP VDD pbias VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ decoupling, q-edge kickback

* q stage
XMPS xp pbias VDD VDD sg13_lv_pmos w=0.8u l=0.4u ng=1 m=42 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 42 units, 10.5 times MPBD, about 200 uA into the latch hold cap
XMPW q stateb xp VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ switch, wide so that its drop does not starve MPS near VDD at ss_cold
XMNW q stateb xn VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ switch
XMNS xn nbias VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1 m=42 as=0.085p ad=0.085p ps=1.18u pd=1.18u  $ 42 units, 10.5 times MND, knee matched to MPS
.ends
