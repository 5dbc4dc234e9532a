* latch_decision: twirlq_latch alone, delay from the CLK edge to clki and to BIT for q 0.3 V off VREF

VDD vdd 0 {vdd}
XPD ibq ibq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBQ ibq 0 10u

* 5 MHz clock through a kit inverter, CLK rises at 10 ns + k * 200 ns
VCK clkin 0 pulse({vdd} 0 10n 50p 50p 100n 200n)
XCK clk clkin vdd 0 sg13g2_inv_1

* q alternates 0.3 V above and below VDD/2 while CLK is low, so BIT toggles at every edge
VQ qsrc 0 pwl(0 {vdd/2+0.3} 150n {vdd/2+0.3} 151n {vdd/2-0.3} 350n {vdd/2-0.3} 351n {vdd/2+0.3})
RQ qsrc q 2k
CQ q 0 5f

VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 {vdd}

XLATCH q clk trim0 trim1 trim2 trim3 bit ibq vdd 0 twirlq_latch
XFF ffq ffqn 0 bit vdd vdd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-15 itl4=100

* The edge at 10 ns follows power-up and is not used.
.control
tran 20p 430n
meas tran clk_low when v(clk)={vdd/2} rise=2
meas tran clki_low when v(xlatch.clki)={vdd/2} rise=2
meas tran bit_low when v(bit)={vdd/2} fall=1 from=205n
meas tran clk_high when v(clk)={vdd/2} rise=3
meas tran clki_high when v(xlatch.clki)={vdd/2} rise=3
meas tran bit_high when v(bit)={vdd/2} rise=1 from=405n
let clki_ns = 1e9 * max(clki_low - clk_low, clki_high - clk_high)
let bit_low_ns = 1e9 * (bit_low - clk_low)
let bit_high_ns = 1e9 * (bit_high - clk_high)
let bit_ns = max(bit_low_ns, bit_high_ns)
print clki_ns bit_low_ns bit_high_ns bit_ns
.endc
.end
