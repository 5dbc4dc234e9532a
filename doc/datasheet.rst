twirlq datasheet
================

twirlq is one quantum random flip-flop entropy channel on IHP SG13G2. An
off-chip SPAD fires at Poisson times. A passive-quench, active-recharge front
end on the 3.3 V rail turns each avalanche into one clock edge, a down-shifter
hands it to the 1.2 V rail, and a TSPC toggle flip-flop changes its output q
at every detection. A StrongARM latch samples q through a track-and-hold at
5 MHz, so each sample is one random bit. A 4-bit cap_cmim array trims the
latch's threshold (eta), which cancels the bias that q's unequal rise and fall
would give. SP 800-90B health tests in SystemVerilog watch the bit stream.

::

   SPAD (off chip)            twirlq_core                                                health_tests
   1 pF, 3 V excess  ANODE  +----------+ det  +---------+ clkt +-------+  q  +-----------+  BIT  +-----------+
   ---------------------->| frontend |----->| shifter |----->|  tff  |---->| latch and |------>| RCT, APT  |--> rct_fail
   IBIAS 10 uA ---------->| VDDHV    |      | VDD     |      | VDD   |     | trim, VDD |       | VDD       |--> apt_fail
                          +----------+      +---------+      +-------+     +-----------+       +-----------+
                                                                      CLK 5 MHz --^    ^ TRIM[3:0]

twirlq_core holds the four analog blocks and is drawn and extracted as one
cell. health_tests is logic on the 1.2 V rail.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - VDD
     - 1.2 V within 10 % (1.08 to 1.32 V)
   * - VDDHV
     - 3.3 V within 10 % (2.97 to 3.63 V)
   * - Temperature
     - -40 to 85 C
   * - IBIAS
     - 10 uA into the pin from a source on VDDHV
   * - CLK
     - 5 MHz, so 5 Mb/s at BIT
   * - Detected rate
     - 80 Mc/s, set by the illumination
   * - SPAD
     - off chip, 1 pF on ANODE with pad and ESD, biased 3 V above breakdown
       from a separate cathode supply

Pins
----

twirlq_core (``spice/twirlq_core.spice``):

.. list-table::
   :header-rows: 1
   :widths: 15 10 15 60

   * - Pin
     - Direction
     - Level
     - Description
   * - ANODE
     - inout
     - 0 to 3 V
     - SPAD anode. The cathode supply and the 1 pF stay off chip.
   * - IBIAS
     - in
     - VDDHV
     - 10 uA into a diode-connected sg13_hv NMOS. It sets the hold-off and,
       through a copy (ibq) on the 1.2 V side, the q stage and the latch tail.
   * - CLK
     - in
     - VDD
     - 5 MHz sample clock. The latch samples at the rising edge.
   * - TRIM3 to TRIM0
     - in
     - VDD
     - trim code, static. Raising the code lowers the skew.
   * - BIT
     - out
     - VDD
     - latched bit, valid from 2 ns after the rising CLK edge until the next
       rising edge
   * - VDDHV
     - supply
     - 3.3 V
     - front end
   * - VDD
     - supply
     - 1.2 V
     - down-shifter, flip-flop and latch
   * - VSS
     - supply
     - 0 V
     - common ground

health_tests:

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Description
   * - CLK
     - in
     - the same 5 MHz clock as twirlq_core's CLK
   * - RST_N
     - in
     - reset, active low. It clears both counters and both alarms.
   * - BIT
     - in
     - twirlq_core's BIT. It is registered once on the falling CLK edge,
       half a period after the latch decided, and both tests read that
       register.
   * - rct_fail
     - out
     - repetition count alarm, raised by a run of 22 equal bits. It stays
       high until reset.
   * - apt_fail
     - out
     - adaptive proportion alarm, raised when 593 bits of a 1024-bit window
       equal the window's first bit. It stays high until reset.

Both cutoffs follow from a claimed min-entropy of 0.99 bit per bit and a
false alarm probability of 2^-20 (NIST SP 800-90B, section 4.4). The
repetition count test counts equal consecutive bits. The adaptive proportion
test takes the first bit of each 1024-bit window as its reference and counts
the bits of the window equal to it, the reference included. Both count from
the falling-edge register on the next rising CLK edge. health_tests
(``rtl/health_tests.sv``) is about 31 flip-flops and closes timing at 5 MHz
with wide margins in the kit's stock flow.

Operation
---------

**Dead time.** An avalanche charges ANODE towards the 3 V excess bias through
the SPAD. The rhigh quench resistor lets the avalanche die with the anode near
2.9 V, and the sense inverter raises det. A one-shot, in which IBIAS charges a
cmim timing cap to an sg13_hv inverter threshold, holds the SPAD off. Then
the recharge NMOS pulls ANODE below 0.3 V, where the SPAD is armed again. We
count the dead time from the avalanche onset to that re-arm. It is 6.4 to
6.6 ns at every corner (dead_time row, sign-off run on commit 1d788b5,
extracted core). Arrivals inside it are lost and do not extend it, so
the detector is non-paralyzable and the detected rate is
lambda_D = lambda_A / (1 + lambda_A tau_d). For 80 Mc/s detected with 6.5 ns
of dead time the photon arrival rate must be about 167 Mc/s.

**Toggling.** The down-shifter turns det into clkt on the 1.2 V rail, and q
starts to move about 1.45 ns after the onset at tt (the model sweep's
settling run in the sign-off run on commit 7597629, extracted core). The TSPC
flip-flop toggles q once for each clkt
edge. q comes from a current-starved stage whose pull-up and pull-down
currents are both copied from IBIAS, so its edges track the bench current
rather than the raw NMOS and PMOS strength. The edges are deliberately slow
(550 to 720 ps, 10 to 90 %, design target) because they drive the latch's
hold caps.

**Sampling.** At the rising CLK edge matched track-and-hold switches freeze q
and VREF (VDD/2, from kit resistors) on two 56 fF cmim hold caps. The
StrongARM latch then compares the two held nodes, and an SR latch holds the
result on BIT until the next rising edge. Because the latch only sees the
frozen nodes, neither its kickback nor its integration time can favour one q
edge over the other.

**Decision time.** A clear input (held 300 mV from the latch's threshold)
puts BIT at mid-rail 1.24 to 1.27 ns after CLK at ss_cold. Closer to the
threshold the cross-coupled pair regenerates with a time constant tau of
123 ps (BIT rising) and 122 ps (BIT falling) at ss_cold, so the delay grows
by about 0.28 ns for each decade closer (latch_decision with held inputs
from 300 mV to 0.3 mV, extracted latch, ``signoff sim`` on the tree of
commit e7b656b). health_tests registers BIT on the falling CLK edge, 100 ns
after the rising one. q crosses VREF 80 million times a second with a
mid-rail slope of 1.0 to 1.75 V/ns, so a sample is still unresolved there
only if it was held within about 10^-348 V of the threshold, a probability
of about 10^-349 a bit. A bit is also checked at full level 2 ns after the
rising edge, which the latch alone misses only for held inputs within
1.0 mV (rising) or 0.2 mV (falling) of its threshold, 3e-5 to 5e-5 of all
samples.

**Bias.** q rises and falls with different delays and slopes, so the latch
sees more high time than low time (or the reverse). We call this difference
the skew, tau_f - tau_r, where tau_r and tau_f are the CLK delays after an
avalanche at which the latch's decision turns on a rising and on a falling q.
A positive skew means extra high time. Equation (1) of "A 3.3-Gb/s SPAD-Based
Quantum Random Number Generator" (section II-B), written with this skew, gives
the bias as::

   b = P(1) - 0.5 = skew x lambda_D / 2

so 10 ps at 80 Mc/s gives 4e-4, and the bias grows linearly with the
detected rate. The lag-1 correlation of an ideal detector,
exp(-2 lambda_D / f_BG) by equation (3) of the same paper, is about 1e-14 at
80 Mc/s and 5 MHz.

Trim
----

The trim array sits on the latch's two integrating nodes. Each bit owns 2^k
cmim units on each node, and its code bit decides which side's group is
grounded, so the total load is the same at every code. The imbalance acts
as an input offset, which moves eta. Raising the code lowers the skew at
every corner and sample, by 6.2 to 9.2 ps a code on average, with single
steps from 2.3 to 16.7 ps (trim bench, sign-off run on commit 1d788b5,
extracted core). Before trim the skew lies between -53 and +84 ps (same run), so the code is set for each channel.

The code is found by a binary search from midscale, on the measured skew or on
the bias. Start from code 0 and try the bits from the top:

#. Set TRIM to the code with the next bit added (8 on the first try).
#. Measure the skew, or the bias P(1) - 0.5, which has the same sign.
#. Keep the bit if the result is positive or zero. Otherwise drop it.
#. After four bits, measure the code one above the result (unless it is 15)
   and keep whichever of the two is closer to zero.

For example, tt sample 1 in the sign-off run on commit 1d788b5 gives +10.8 ps
at code 8 (keep), -18.1 ps at 12 (drop), -0.9 ps at 10 (drop) and +6.1 ps at
9 (keep). Code 10 is closer to zero than code 9, so the search ends at code
10, with -0.9 ps, or a bias of -3.6e-5 at 80 Mc/s.

On the bias, each decision has a statistical error of 1/(2 sqrt(N)) over N
bits. At 80 Mc/s one ps of skew is 4e-5 of bias, so 1e8 bits a decision
(20 s at 5 Mb/s) resolves about 1.3 ps. We trim at the operating detection
rate. How far the trimmed skew drifts with temperature and supply after trim
has not been simulated, so the search should be repeated after a large
change of either.

Timed model
-----------

A bias of 1e-3 takes about 1e6 bits to see, far more than a transistor
simulation can give, so the bias and correlation figures come from a timed
model in SystemVerilog (``model/twirlq_model.sv``, run in Verilator). Its
arrivals are Poisson, with a non-paralyzable dead time. Each detection
toggles q, and each q edge is a step followed by its mid-rail slope. The
latch holds q a fixed time after the CLK edge and compares it with
eta x VDD. Every parameter comes from the extracted core at the same corner
and mismatch sample: the dead time and both q edges from a short core
transient, and the hold instant and eta from the decision delays of the
trim bench's probes (both edges at midscale, rising edges at the other codes
the search visits). The model then runs the binary search above on its own
skew and 1e7 bits at 80 Mc/s and 5 MHz, and the project's statistics give
the bias, the serial correlation and the SP 800-22 frequency and runs
tests.

Results
-------

Every figure below comes from the sign-off run of ``.ci/run`` on commit
1d788b5, on the extracted layout of twirlq_core (or of twirlq_latch
for its own rows). The model rows take their parameters from the same
extracted core, the health rows from the RTL and the flow rows from the kit's
stock flow. The trim and model rows cover eight mismatch samples at each of
the five corners, and the other rows run at nominal. In that run's tables the
deck rows (dead_time and the latch_eta pair) are labelled "on the schematic",
because the kit's driver cells in those benches come from their SPICE
netlists. The cells under test are extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 12 34 12 14

   * - Figure
     - Limit
     - Result
     - Source
     - Run
   * - Dead time, worst of an isolated avalanche and one just after re-arm
       (dead_time), five corners
     - 4 to 8 ns
     - 6.43 to 6.58 ns, met
     - extracted layout
     - sign-off, 1d788b5
   * - Dead time in the core's own configuration (core_dead_time), tt,
       ss_cold, ff_hot
     - 4 to 8 ns
     - 6.45 to 6.50 ns, met
     - extracted layout
     - sign-off, 1d788b5
   * - Missed toggles, extra toggles and toggles inside a dead time, 20 bit
       periods at 80 Mc/s, five corners
     - 0
     - 0 at every corner (315 to 327 events), met
     - extracted layout
     - sign-off, 1d788b5
   * - Detected rate of that run
     - 70 to 90 Mc/s
     - 77.2 to 80.1 Mc/s, met
     - extracted layout
     - sign-off, 1d788b5
   * - Latched bits wrong or not at a full level 2 ns after the edge, of 20
     - 0
     - 0 at tt, ff_hot, sf and fs, 1 at ss_cold, missed
     - extracted layout
     - sign-off, 1d788b5
   * - Latched bits wrong, 50 bit periods at tt
     - 0
     - 0 (797 events, 79.1 Mc/s), met
     - extracted layout
     - sign-off, 1d788b5
   * - Power from VDD and VDDHV at tt and 80 Mc/s, SPAD supply excluded
     - 350 uW
     - 297.0 uW (VDD 117.4 uW, VDDHV 179.6 uW), met
     - extracted layout
     - sign-off, 1d788b5
   * - Residual skew after trim, 40 samples
     - 10 ps
     - 0.3 to 7.0 ps at 38 samples, 19.9 ps at ss_cold sample 2 and 26.7 ps
       at sf sample 2, missed
     - extracted layout
     - sign-off, 1d788b5
   * - Largest skew step between adjacent codes, 40 samples
     - 15 ps
     - 10.0 to 14.9 ps at 36 samples, 15.1 to 16.7 ps at ss_cold samples 3
       to 6, missed
     - extracted layout
     - sign-off, 1d788b5
   * - Range margin of the end codes about zero skew, 40 samples
     - 0 ps or more
     - +1.8 to +53.2 ps at 35 samples, below zero at sf samples 2, 4 and 6,
       fs sample 5 and ss_cold sample 2 (worst -26.7 ps), missed
     - extracted layout
     - sign-off, 1d788b5
   * - Untrimmed skew at code 8, 40 samples
     - reported
     - -52.6 to +83.9 ps
     - extracted layout
     - sign-off, 1d788b5
   * - eta range about code 8, latch alone, five corners (stretch)
     - 0.040
     - 0.031 to 0.035, missed
     - extracted layout
     - sign-off, 1d788b5
   * - Largest eta step, latch alone, five corners (stretch)
     - 0.010
     - 0.0073 to 0.0085, met
     - extracted layout
     - sign-off, 1d788b5
   * - DRC and LVS of twirlq_core
     - 0 errors, match
     - no violation, 170 devices and 11 ports match, 32,191 um2, 977 fF of
       wiring
     - layout
     - sign-off, 1d788b5
   * - Bias after the model's own trim, 1e7 bits at 80 Mc/s and 5 MHz,
       40 samples
     - 0.001
     - 3.4e-6 to 4.6e-4 at 39 samples, 1.22e-3 at sf sample 2, missed
     - model
     - sign-off, 1d788b5
   * - Lag-1 correlation, same runs
     - 0.002
     - 4.9e-6 to 6.4e-4, met
     - model
     - sign-off, 1d788b5
   * - Bits and detected rate of the model run
     - 1e7 bits, 78 to 82 Mc/s
     - 1e7 bits, 80.00 Mc/s at every sample, met
     - model
     - sign-off, 1d788b5
   * - Linearity of bias against detected rate at 250 ps of model skew,
       20 to 100 Mc/s, r^2
     - 0.99
     - 0.99997 (0.99877 expected from sampling noise), met
     - model
     - sign-off, 1d788b5
   * - Model toggle count against the transistors, same arrival file, five
       corners
     - 2 %
     - 0.31 to 1.27 %, met
     - model and extracted layout
     - sign-off, 1d788b5
   * - Falling thresholds at codes 0 and 15 predicted by the model, five
       corners (own row)
     - 2 ps
     - 2.5 to 14.0 ps, missed
     - model and extracted layout
     - sign-off, 1d788b5
   * - Health bench mismatches, stuck and P(1) = 0.6 streams flagged, clean
       stream alarms
     - 0, flagged, flagged, 0
     - 0 in 53,825 bit periods, flagged, flagged, 0, met
     - RTL
     - sign-off, 1d788b5
   * - Unknown outputs after reset
     - 0
     - 0 of 32,836 output checks, met
     - RTL
     - sign-off, 1d788b5
   * - Setup and hold slack at slow and fast corners with 5 % derate,
       violations after routing
     - 0 ns or more, 0
     - +39.30 ns setup, +0.070 ns hold, 0 violations, met
     - flow
     - sign-off, 1d788b5

.. figure:: dead_time.png

   Dead time at each corner: the dead_time row (worst case), one isolated
   avalanche, and core_dead_time. The band is the 4 to 8 ns limit. Generated
   by doc/plots.py (``make plots``) from the sign-off run on commit 1d788b5.

.. figure:: skew_codes.png

   Skew against trim code, one thin line per mismatch sample, the shaded area
   spanning the eight samples, and a dot at each sample's picked code. The
   green band is the 10 ps residual limit. Generated by doc/plots.py
   (``make plots``) from the sign-off run on commit 1d788b5.

.. figure:: power_rails.png

   Power by rail at tt and 80 Mc/s, 50 bit periods. Generated by
   doc/plots.py (``make plots``) from the sign-off run on commit 1d788b5.

.. figure:: twirlq_core_layout.png

   twirlq_core, about 268 um by 120 um, with the front end, down-shifter,
   flip-flop and latch from left to right. Generated by layout/plot_layout.py
   (``make layout-png``).

.. figure:: bias_rate.png

   Bias of the model against its detected rate at 250 ps of model skew
   (eta 0.247 at tt), 1e7 bits a point with error bars of 1/(2 sqrt(1e7)),
   and the straight-line fit. Generated by doc/plots.py (``make plots``) from
   the sign-off run on commit 1d788b5.

Open items
----------

These rows are not met. ``signoff/pending`` lists them with the
rest of the open work.

- **Latched bit at ss_cold** (capture_bit_errors). One bit of 20 fails at
  ss_cold, and also at the slow_cold and ss_bcs crossings. That sample was
  taken while q was 0.18 V from VREF, about 150 ps from its crossing, which
  left the latch near its threshold, and BIT settled 2.43 ns after the edge
  against 2 ns (``signoff sim`` on commit 6fbb6a8, equal base caps). Every
  other bit settled within 1.97 ns.
- **Residual skew** (trim_residual). 26.7 ps at sf sample 2 and 19.9 ps at
  ss_cold sample 2, whose untrimmed skews of +78.0 and +83.9 ps lie beyond
  the trim's reach.
- **Trim range** (trim_range). -26.7 ps at sf sample 2 and below zero at 5 of
  the 40 samples. The untrimmed skew spans -52.6 to +83.9 ps, mostly from the
  flip-flop's mismatch and the corner drift (sf about 40 ps above tt, fs
  about 40 ps below).
- **Trim step** (trim_step). 16.7 ps at ss_cold sample 5, over 15 ps at
  ss_cold samples 3 to 6. The stronger latch tail that the 2 ns decision
  needs at ss_cold raised the step there.
- **Solver tolerance of the trim figures.** Between reltol 1e-3 and 1e-4 the
  skew moves by +2.1 to +6.1 ps at tt on the extracted core, so the trim
  figures are repeatable but not shown to be converged (design note on the
  trim figures and the solver's tolerance).
- **Model bias at sf sample 2** (model_bias). The model's own trim ends at
  code 15 with 25.6 ps of model skew left, because that sample's untrimmed
  skew lies beyond the trim's reach, as trim_residual shows on the
  transistors, and the bias comes to 1.22e-3 against 1e-3.
- **The model's edge prediction** (own row). The model's falling thresholds
  at codes 0 and 15, predicted from the rising thresholds and the hold
  instant at midscale, miss the transistors' by 2.5 to 14 ps against 2 ps.
  The trim moves the decision on a rising q further than on a falling one,
  which a single threshold and hold instant cannot carry.
- **Timer fault not caught.** A planted fault that cuts the timer's reset
  device shortens the dead time of close events, but moves the model's
  toggle count by less than the 2 % that model_agreement allows.
- **eta range of the latch alone** (stretch row). 0.031 to 0.035 against
  0.040.

What changed from the original design
-------------------------------------

twirlq carries the pixel of "A 3.3-Gb/s SPAD-Based Quantum Random Number
Generator" (section IV-A) to IHP SG13G2 as one channel for a sensor-node
chip.

- **The SPAD is off chip.** The original places the SPAD in each pixel. The
  kit's models include no SPAD, so ours is a separate part on ANODE, and the
  front end must quench and recharge 1 pF of SPAD, pad and ESD rather than a
  pixel's small node. That sets the size of the recharge NMOS and the 0.7 ns
  from the onset to the sense threshold.
- **The supplies are split.** The anode swings by the 3 V excess bias, more
  than the 1.2 V devices take, and the original guards its pixel with a
  thick-oxide cascode. We build the front end in sg13_hv on VDDHV (3.3 V) and
  the flip-flop and latch in sg13_lv on VDD (1.2 V), where they are faster
  and draw less power. The down-shifter joins the two rails.
- **The trim acts on eta through a capacitor array.** The original sets its
  sampling threshold with a global voltage shared by the whole array. We keep
  VREF at VDD/2 and unbalance the latch's integrating nodes with a 4-bit
  code, which moves the threshold of each channel separately. The code is
  static, the binary search finds it in five measurements, and no reference
  voltage or DAC has to reach the channel.
- **The hold-off is fixed.** The original tunes its hold-off and recharge
  through control voltages. Ours is set by IBIAS charging a kit capacitor, so
  the dead time has no pin.

A later design tiles independent channels into an array. Each channel has a
SPAD, an IBIAS source and a trim code of its own, because the untrimmed skew
differs from sample to sample by tens of ps (-15.1 to +37.4 ps over the eight
tt samples, trim bench, sign-off run on commit 1d788b5, extracted core).

twirlq has no feedback amplifier and no self-biased block. Every bias comes
from the bench current IBIAS (10 uA), so there is no loop stability or
start-up case to show.
