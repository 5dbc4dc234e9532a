* latch_decision: twirlq_latch alone, delay from the CLK edge to BIT for q held dv above and below the latch's own threshold

* distance of the held input from the threshold, V (--at dv=0.3,0.1,...)
.param dv=0.3

VDD vdd 0 {vdd}
XPD ibq ibq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBQ ibq 0 10u

* 5 MHz clock through a kit inverter, CLK rises at 10 ns + k * 200 ns
VCK clkin 0 pulse({vdd} 0 10n 50p 50p 100n 200n)
XCK clk clkin vdd 0 sg13g2_inv_1

* q level, set between edges by the search; 2 kOhm source like the toggle stage
VQ qsrc 0 {vdd/2-0.3}
RQ qsrc q 2k
CQ q 0 5f

* dv as a node, so the control script can read it
VDV dvref 0 {dv}

VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 {vdd}

XLATCH q clk trim0 trim1 trim2 trim3 bit ibq vdd 0 twirlq_latch
XFF ffq ffqn 0 bit vdd vdd 0 sg13g2_dfrbp_1

* The threshold must be known to well under the smallest dv, and at reltol 1e-4
* the simulated decision repeats only to about 0.5 mV near it.
.option method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16 itl4=100
.save v(vdd) v(clk) v(bit) v(dvref)

* One transient for the whole run, paused in every precharge phase to read BIT and
* set q for the next edge, as in latch_eta. Each test edge follows a clear decision
* the other way, so BIT toggles at it. The threshold is found separately after a
* low and after a high decision, because the latch may keep some memory of the last one.
.control
stop when time > 150n
tran 10n 15u
let vddv = v(vdd)[length(v(vdd)) - 1]
let dvv = v(dvref)[length(v(dvref)) - 1]
let halfv = 0.5 * vddv
let cycle = 0
let threshold = vector(2) * 0
let delay = vector(8) * 0

let side = 0
while side < 2
  let sign = 1 - 2 * side
  let clear = halfv - sign * 0.3

  * threshold by bisection to about 10 uV
  let low = halfv - 0.15
  let high = halfv + 0.15
  let step = 0
  while step < 15
    alter vq dc = $&clear
    let cycle = cycle + 1
    let tpause = 150e-9 + cycle * 200e-9
    delete all
    stop when time > $&tpause
    resume
    let mid = 0.5 * (low + high)
    alter vq dc = $&mid
    let cycle = cycle + 1
    let tpause = 150e-9 + cycle * 200e-9
    delete all
    stop when time > $&tpause
    resume
    let last = length(v(bit)) - 1
    if v(bit)[last] > halfv
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let threshold[side] = 0.5 * (low + high)

  * two test edges at dv from it, the second to show how well the time repeats
  let repeat = 0
  while repeat < 2
    alter vq dc = $&clear
    let cycle = cycle + 1
    let tpause = 150e-9 + cycle * 200e-9
    delete all
    stop when time > $&tpause
    resume
    let level = threshold[side] + sign * dvv
    alter vq dc = $&level
    let cycle = cycle + 1
    let tpause = 150e-9 + cycle * 200e-9
    delete all
    stop when time > $&tpause
    resume
    * trig and targ, since a time read on its own near 10 us keeps only 10 ps
    let tfrom = cycle * 200e-9
    let slot = 4 * side + 2 * repeat
    if side = 0
      let fullv = 0.9 * vddv
      meas tran tomid trig v(clk) val=$&halfv rise=1 td=$&tfrom targ v(bit) val=$&halfv rise=1 td=$&tfrom
      meas tran tofull trig v(clk) val=$&halfv rise=1 td=$&tfrom targ v(bit) val=$&fullv rise=1 td=$&tfrom
    else
      let fullv = 0.1 * vddv
      meas tran tomid trig v(clk) val=$&halfv rise=1 td=$&tfrom targ v(bit) val=$&halfv fall=1 td=$&tfrom
      meas tran tofull trig v(clk) val=$&halfv rise=1 td=$&tfrom targ v(bit) val=$&fullv fall=1 td=$&tfrom
    end
    let delay[slot] = tomid
    let delay[slot + 1] = tofull
    let repeat = repeat + 1
  end
  let side = side + 1
end

* results, times from CLK at mid-rail
let dv_mv = 1e3 * dvv
let vth_after_low_mv = 1e3 * (threshold[0] - halfv)
let vth_after_high_mv = 1e3 * (threshold[1] - halfv)
let bit_rise_ns = 1e9 * delay[0]
let bit_rise_full_ns = 1e9 * delay[1]
let bit_fall_ns = 1e9 * delay[4]
let bit_fall_full_ns = 1e9 * delay[5]
let bit_ns = max(bit_rise_ns, bit_fall_ns)
let repeat_ps = 1e12 * max(abs(delay[2] - delay[0]), abs(delay[6] - delay[4]))
print dv_mv vth_after_low_mv vth_after_high_mv
print bit_rise_ns bit_rise_full_ns bit_fall_ns bit_fall_full_ns bit_ns repeat_ps
echo "decisions = $&cycle"
.endc
.end
