* twirlq_latch: StrongARM sampler of q against VDD/2 behind matched track-and-hold switches, SR output latch
.include twirlq_trim.spice
.subckt twirlq_latch q CLK TRIM0 TRIM1 TRIM2 TRIM3 BIT ibq VDD VSS

* tail bias from ibq
XMPB nbias ibq VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copies the 2u/1u ibq diode, 10 uA
XMNB nbias nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrower than its copies
XMNT tailb nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=14 $ 1:28, 280 uA tail for a 1.3 ns decision at ss_cold

* reference at VDD/2
XRT VDD vref VSS rhigh w=2u l=220u $ 150 kOhm each, 4 uA, wide for VREF matching
XRB vref VSS VSS rhigh w=2u l=220u
XCR vref VSS cap_cmim w=18u l=18u $ 0.49 pF, 36 ns with the divider at typical

* clock buffer
XMK1 clkb CLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPK1 clkb CLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMK2 clki clkb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPK2 clki clkb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ clki carries about 100 fF with its wiring

* track and hold
* The pair sees q and VREF only through matched hold caps, opened at the CLK edge.
* Its kickback and its 1 ns integration then act on frozen, symmetric nodes, so
* neither can favour one q edge over the other.
XTN1 q clkb qs VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 kOhm with the PMOS at mid-rail
XTP1 q CLK qs VDD sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XTP3 q clki qs VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ late part, see below
XCS1 qs VSS cap_cmim w=6u l=6u $ 56 fF, kick on the held node below 150 mV
XTN2 vref clkb vs VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTP2 vref CLK vs VDD sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XTP4 vref clki vs VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCS2 vs VSS cap_cmim w=6u l=6u

* A switch opening on CLK alone holds a rising q earlier than a falling one,
* which the NMOS on clkb still tracks. A quarter of each PMOS opens on clki
* instead, which evens out the two hold instants.

* clki lifts both held nodes, which gives the pair the overdrive to decide a
* low q as fast as a high one (3u caps left a low q at 2.0 ns at ss_cold)
XCB1 clki qs cap_cmim w=4u l=4u
XCB2 clki vs cap_cmim w=4u l=4u

* input pair and tail switch
XMTS tail clki tailb VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide, little headroom at ss_cold
XMN1 na qs tail VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ L past the RSCE knee for low Vt, wide for ss_cold speed
XMN2 nb vs tail VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* regeneration
XMN3 xa xb na VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25u drops Vt, regenerates earlier
XMN4 xb xa nb VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 xa xb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 xb xa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
XMP5 xa clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 xb clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP7 na clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8 nb clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The tail node is also precharged. Left floating it follows the last q
* level and gives the threshold a memory of the previous sample.
XMP9 tail clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* base load, cut with the 1.55u trim unit. na's cap is about 17 fF larger
* than nb's, which puts the middle of the drawn core's untrimmed skew over the
* corners and samples at code 8. Each 0.1u off XCB moves it by about -1.4 ps.
XCA na VSS cap_cmim w=6u l=4.2u
XCB nb VSS cap_cmim w=3.3u l=4.2u

* trim array, released by CLK ahead of the buffered evaluation edge
XTRIM na nb CLK TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS twirlq_trim

* Inverters give xa and xb a fixed load that is reset in every precharge.
* The SR latch inputs alone would load them by the previous decision.
XMA1 ya xa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum, to drive the drawn output wiring
XPA1 ya xa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 yb xb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB1 yb xb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SR latch, NOR pair
XMS1 bitb ya VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 bitb BIT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS1 set1 ya VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPS2 bitb BIT set1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR1 BIT yb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 BIT bitb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR1 reset1 yb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR2 BIT bitb reset1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends twirlq_latch
