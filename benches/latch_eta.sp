* latch_eta: twirlq_latch decision threshold over the 16 trim codes

* supply and the ibq diode that sets the tail current
VDD vdd 0 {vdd}
XPD ibq ibq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBQ ibq 0 10u

* 5 MHz clock through a kit inverter, CLK rises at 10 ns + k * 200 ns
VCK clkin 0 pulse({vdd} 0 10n 50p 50p 100n 200n)
XCK clk clkin vdd 0 sg13g2_inv_1

* q level, 2 kOhm source like the toggle stage
VQ qsrc 0 {vdd/2}
RQ qsrc q 2k
CQ q 0 5f

VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0

XLATCH q clk trim0 trim1 trim2 trim3 bit ibq vdd 0 twirlq_latch
XFF ffq ffqn 0 bit vdd vdd 0 sg13g2_dfrbp_1

* Gear avoids trapezoidal ringing after each step of q, and the tight reltol
* keeps the simulated decision repeatable to about 0.5 mV near threshold.
.option method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-15 itl4=100

* One transient runs for the whole search. It is paused in the middle of every
* precharge phase to read BIT and to set q and the code for the next CLK edge.
* The first decision after power-up is not used. eta rises with the code.
.control
stop when time > 150n
tran 10n 40u
let vddv = v(vdd)[length(v(vdd)) - 1]
let cycle = 0
let threshold = vector(16) * 0
let code = 0
while code < 16

  * static trim pins
  let level = vddv * (code - 2 * floor(code / 2))
  alter vt0 dc = $&level
  let level = vddv * (floor(code / 2) - 2 * floor(code / 4))
  alter vt1 dc = $&level
  let level = vddv * (floor(code / 4) - 2 * floor(code / 8))
  alter vt2 dc = $&level
  let level = vddv * floor(code / 8)
  alter vt3 dc = $&level

  * bracket from the codes already found
  if code = 0
    let center = 0.5 * vddv
    let half = 0.2 * vddv
    let steps = 14
  else
    if code = 1
      let center = threshold[0] + 0.005 * vddv
    else
      let center = 2 * threshold[code - 1] - threshold[code - 2]
    end
    let half = 0.005 * vddv
    let steps = 6
  end

  let tries = 0
  let done = 0
  while done < 1
    let low = center - half
    let high = center + half
    let step = 0
    while step < steps
      let mid = 0.5 * (low + high)
      alter vq dc = $&mid
      let cycle = cycle + 1
      let tpause = 150e-9 + cycle * 200e-9
      delete all
      stop when time > $&tpause
      resume
      let last = length(v(bit)) - 1
      if v(bit)[last] > 0.5 * vddv
        let high = mid
      else
        let low = mid
      end
      let step = step + 1
    end

    * move the bracket when the threshold sits at one of its edges
    let margin = 1.5 * half / 2^steps
    let tries = tries + 1
    if tries > 6
      let done = 1
      echo "warning: no threshold found for code $&code"
    else
      if low < center - half + margin
        let center = center - 1.5 * half
        let half = 2 * half
      else
        if high > center + half - margin
          let center = center + 1.5 * half
          let half = 2 * half
        else
          let done = 1
        end
      end
    end
  end
  let threshold[code] = 0.5 * (low + high)
  let code = code + 1
end

* results
let eta = threshold / vddv
let code = 0
while code < 16
  let value = eta[code]
  echo "eta_c$&code = $&value"
  let code = code + 1
end
let eta_range = min(abs(eta[0] - eta[8]), abs(eta[8] - eta[15]))
let eta_step = eta[1, 15] - eta[0, 14]
let eta_step_max = maximum(abs(eta_step))
let eta_step_min = minimum(eta_step)
echo "eta_range = $&eta_range"
echo "eta_step_max = $&eta_step_max"
echo "eta_step_min = $&eta_step_min"
echo "decisions = $&cycle"
.endc
.end
