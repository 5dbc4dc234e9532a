twirlq dead time on twirlq_core: one avalanche, then one just after re-arm
* The SPAD model re-arms at 0.3 V, and dead time runs from the onset (the trigger) to that point.
* A second arrival is then swept from re-arm through the end of recharge, and the figure is the
* dead time with the least margin to either limit of 4 and 8 ns.

.include benches/spad_model.spice
.include spice/twirlq_core.spice
.param t1=20n t2=300n

Vdd vdd 0 {vdd}
Vhv vddhv 0 {vddhv}
Ibias vddhv ibias 10u

* SPAD with two arrivals; t2 beyond the run leaves one
xspad anode trig spad_model
Vtrig trig 0 pwl(0 0 {t1} 0 {t1+10p} 1 {t1+60p} 1 {t1+70p} 0 {t2} 0 {t2+10p} 1 {t2+60p} 1 {t2+70p} 0)

* sample clock parked low, trim at midscale, both through kit inverters, and
* BIT into a kit flip-flop input
Vclkin clkin 0 {vdd}
xclock clk clkin vdd 0 sg13g2_inv_1
Vtrimin0 trimin0 0 {vdd}
Vtrimin1 trimin1 0 {vdd}
Vtrimin2 trimin2 0 {vdd}
Vtrimin3 trimin3 0 0
xtrim0 trim0 trimin0 vdd 0 sg13g2_inv_1
xtrim1 trim1 trimin1 vdd 0 sg13g2_inv_1
xtrim2 trim2 trimin2 vdd 0 sg13g2_inv_1
xtrim3 trim3 trimin3 vdd 0 sg13g2_inv_1

xcore anode ibias clk trim0 trim1 trim2 trim3 bit vddhv vdd 0 twirlq_core
xload load_q load_qn bit 0 vdd vdd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-3 rshunt=1e12
.save v(anode) v(xcore.clkt) v(xspad.state) v(vdd)

.control
* Vectors live in their own plot, so values that outlast a run are kept as variables.
* An anode that never re-arms within a run is given the run's end, so the figure is then
* a lower bound and still fails the row instead of voiding the run.
tran 20p 40n 0 0.5n
let rearm1 = 40e-9
meas tran rearm1 when v(anode)=0.3 fall=1
let half = v(vdd)[0] / 2
let detect1 = 40e-9
meas tran detect1 when v(xcore.clkt)=$&half rise=1
let single = rearm1 - 20e-9
let sense = detect1 - 20e-9
set rearm = $&rearm1
set single = $&single
set sense = $&sense
set worst = $&single
let margin = single - 4e-9
if 8e-9 - single < margin
  let margin = 8e-9 - single
end
set worst_margin = $&margin

foreach delta 1e-11 1e-10 2e-10 3e-10 5e-10 7e-10 1e-9 1.5e-9
  let second = $rearm + $delta
  set second = $&second
  alterparam t2 = $second
  reset
  tran 20p 50n 0 0.5n
  let rearm2 = 50e-9
  meas tran rearm2 when v(anode)=0.3 fall=2
  let later = rearm2 - $second
  let margin = later - 4e-9
  if 8e-9 - later < margin
    let margin = 8e-9 - later
  end
  if margin < $worst_margin
    set worst = $&later
    set worst_margin = $&margin
  end
end

let dead_time_single_ns = $single * 1e9
let dead_time_ns = $worst * 1e9
let sense_delay_ns = $sense * 1e9
print dead_time_single_ns dead_time_ns sense_delay_ns
.endc
.end
