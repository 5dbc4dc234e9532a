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
     - 5 MHz, so 5 Mb/s at BIT. Driven at the pin by a kit sg13g2_inv_1
       placed beside the core with no added wire, as in every bench, which
       gives a 10-90 % rising edge of 0.60 to 0.61 ns at ss_cold and 0.40 to
       0.44 ns at tt (the capture bench's waveforms, CI run on commit
       7038787, extracted core). Every figure of this datasheet holds for
       that drive. A slower CLK edge raises the untrimmed skew at ss_cold and
       can put it beyond the trim's reach, so a clock net with another
       driver or added wire must be checked with the trim bench at every
       corner.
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
     - 5 MHz sample clock. The latch samples at the rising edge. Drive it
       from a kit sg13g2_inv_1 beside the core with no added wire, as
       given under Operating conditions.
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
6.6 ns at every corner (dead_time row, CI run on commit 7038787, extracted
core). Arrivals inside it are lost and do not extend it, so
the detector is non-paralyzable and the detected rate is
lambda_D = lambda_A / (1 + lambda_A tau_d). For 80 Mc/s detected with 6.5 ns
of dead time the photon arrival rate must be about 167 Mc/s.

**Toggling.** The down-shifter turns det into clkt on the 1.2 V rail, and q
starts to move about 1.38 ns after the onset at tt (the model sweep's settling
run, CI run on commit 7038787, extracted core). The TSPC flip-flop toggles q
once for each clkt edge. q comes from a current-starved stage whose pull-up
and pull-down currents are both copied from IBIAS, so its edges track the
bench current rather than the raw NMOS and PMOS strength. The edges are
deliberately slow because they drive the latch's hold caps: 600 to 810 ps from
10 to 90 % over the corners and samples (read from the trim bench's settling
runs in the same CI run, extracted core).

**Sampling.** At the rising CLK edge matched track-and-hold switches freeze q
and VREF (VDD/2, from kit resistors) on two 56 fF cmim hold caps. The
StrongARM latch then compares the two held nodes, and an SR latch holds the
result on BIT until the next rising edge. Because the latch only sees the
frozen nodes, neither its kickback nor its integration time can favour one q
edge over the other.

**Decision time.** A clear input (held 300 mV from the latch's threshold) puts
BIT at mid-rail 1.24 to 1.27 ns after CLK at ss_cold. Closer to the threshold
the cross-coupled pair regenerates with a time constant tau of 123 ps (BIT
rising) and 122 ps (BIT falling) at ss_cold, so the delay grows by about
0.28 ns for each decade closer (latch_decision with held inputs from 300 mV to
0.3 mV, extracted latch, ``signoff sim`` on the tree of commit e7b656b, where
nb's base cap was 3.8 um wide rather than the present 3.3 um). health_tests
registers BIT on the falling CLK edge, 100 ns after the rising one. q crosses
VREF 80 million times a second with a mid-rail slope of 1.85 to 3.0 V/ns (the
model's edge parameters at the 40 samples, CI run on commit 7038787,
extracted core), so a
sample is still unresolved there only if it was held within about 10^-348 V of
the threshold, a probability of at most about 10^-349 a bit. A bit is also
checked at full level 2 ns after the rising edge, which the latch alone misses
only for held inputs within 1.0 mV (rising) or 0.2 mV (falling) of its
threshold, 3e-5 to 5e-5 of all samples.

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
every corner and sample, by 7.2 to 10.0 ps a code on average, with single
steps from 6.3 to 12.1 ps (trim bench, CI run on commit 7038787, extracted
core). Before trim the skew at code 8 lies between -44 and +38 ps (same
run), so the code is set for each channel.

The code is found by a binary search from midscale, on the measured skew or on
the bias. Start from code 0 and try the bits from the top:

#. Set TRIM to the code with the next bit added (8 on the first try).
#. Measure the skew, or the bias P(1) - 0.5, which has the same sign.
#. Keep the bit if the result is positive or zero. Otherwise drop it.
#. After four bits, measure the code one above the result (unless it is 15)
   and keep whichever of the two is closer to zero.

For example, tt sample 1 in the CI run on commit 7038787 (extracted core)
gives +4.3 ps at code 8 (keep), -26.3 ps at 12 (drop), -10.8 ps at 10 (drop) and -3.5 ps at 9
(drop). Code 9 is closer to zero than code 8, so the search ends at code 9,
with -3.5 ps, or a bias of -1.4e-4 at 80 Mc/s.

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

Every figure below comes from ``.ci/run`` on commit 7038787 in a clean
clone, on the extracted layout of twirlq_core (or of twirlq_latch for its
own rows). The model rows take their parameters from the same extracted
core, the health rows from the RTL and the flow rows from the kit's stock
flow. The trim and model rows cover eight mismatch samples at each of the
five corners, and the other rows run at nominal. In that run's tables the
deck rows (dead_time and the latch_eta pair) are labelled "on the
schematic", because the kit's driver cells in those benches come from their
SPICE netlists. The cells under test are extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 12 40 18

   * - Figure
     - Limit
     - Result
     - Source
   * - Dead time, worst of an isolated avalanche and one just after re-arm
       (dead_time), five corners
     - 4 to 8 ns
     - 6.43 to 6.57 ns, met
     - extracted layout
   * - Dead time in the core's own configuration (core_dead_time), tt,
       ss_cold, ff_hot
     - 4 to 8 ns
     - 6.47 to 6.51 ns, met
     - extracted layout
   * - Missed toggles, extra toggles and toggles inside a dead time, 20 bit
       periods at 80 Mc/s, five corners
     - 0
     - 0 at every corner (316 to 326 events), met
     - extracted layout
   * - Detected rate of that run
     - 70 to 90 Mc/s
     - 77.5 to 79.9 Mc/s, met
     - extracted layout
   * - Latched bits wrong or not at a full level 2 ns after the edge, of 20,
       five corners
     - 0
     - 0 at every corner (0 to 2 ambiguous samples not judged), met
     - extracted layout
   * - Latched bits wrong, 50 bit periods at tt
     - 0
     - 0 (797 events, 79.1 Mc/s), met
     - extracted layout
   * - Power from VDD and VDDHV at tt and 80 Mc/s, SPAD supply excluded
     - 350 uW
     - 297.1 uW (VDD 117.6 uW, VDDHV 179.5 uW), met
     - extracted layout
   * - Residual skew after trim, 40 samples
     - 10 ps
     - 0.05 to 4.3 ps (worst sf sample 7), met
     - extracted layout
   * - Largest skew step between adjacent codes, 40 samples
     - 15 ps
     - 8.0 to 9.4 ps at tt, ff_hot, sf and fs, 11.1 to 12.1 ps at ss_cold,
       met
     - extracted layout
   * - Range margin of the end codes about zero skew, 40 samples
     - 0 ps or more
     - +16.9 ps (fs sample 6) to +66.6 ps, met
     - extracted layout
   * - Untrimmed skew at code 8, 40 samples
     - reported
     - -17.7 to +7.7 ps at tt, -8.0 to +35.9 ps at ss_cold, -15.5 to
       +4.8 ps at ff_hot, +10.6 to +38.3 ps at sf, -44.1 to -19.5 ps at fs
     - extracted layout
   * - eta range about code 8, latch alone, five corners (stretch)
     - 0.040
     - 0.0366 to 0.0386, missed
     - extracted layout
   * - Largest eta step, latch alone, five corners (stretch)
     - 0.010
     - 0.0057 to 0.0060, met
     - extracted layout
   * - DRC and LVS of twirlq_core
     - 0 errors, match
     - no violation, 238 devices and 11 ports match, 35,797 um2, 1168 fF of
       wiring
     - layout
   * - Bias after the model's own trim, 1e7 bits at 80 Mc/s and 5 MHz,
       40 samples
     - 0.001
     - 1.5e-5 to 5.2e-4 (worst sf sample 2), met
     - model
   * - Lag-1 correlation, same runs
     - 0.002
     - 3.5e-6 to 8.4e-4, met
     - model
   * - Bits and detected rate of the model run
     - 1e7 bits, 78 to 82 Mc/s
     - 1e7 bits, 80.00 Mc/s at every sample, met
     - model
   * - Linearity of bias against detected rate at 250 ps of model skew,
       20 to 100 Mc/s, r^2
     - 0.99
     - 0.99972 (0.99881 expected from sampling noise), met
     - model
   * - Model toggle count against the transistors, same arrival file, five
       corners
     - 2 %
     - 0.31 to 1.27 %, met
     - model and extracted layout
   * - Falling thresholds at codes 0 and 15 predicted by the model, five
       corners (own row)
     - 2 ps
     - 1.9 ps at tt, 16.1 ps at ss_cold, 5.2 ps at ff_hot, 4.4 ps at sf,
       5.4 ps at fs, missed
     - model and extracted layout
   * - Health bench mismatches, stuck and P(1) = 0.6 streams flagged, clean
       stream alarms
     - 0, flagged, flagged, 0
     - 0 in 53,825 bit periods, flagged, flagged, 0, met
     - RTL
   * - Unknown outputs after reset
     - 0
     - 0 of 32,836 output checks, met
     - RTL
   * - Setup and hold slack at slow and fast corners with 5 % derate,
       violations after routing
     - 0 ns or more, 0
     - +39.30 ns setup, +0.070 ns hold, 0 violations, met
     - flow

.. figure:: dead_time.png

   Dead time at each corner: the dead_time row (worst case), one isolated
   avalanche, and core_dead_time. The band is the 4 to 8 ns limit. Generated
   by doc/plots.py (``make plots``) from the CI run on commit 7038787.

.. figure:: skew_codes.png

   Skew against trim code, one thin line per mismatch sample, the shaded area
   spanning the eight samples, and a dot at each sample's picked code. The
   green band is the 10 ps residual limit. Generated by doc/plots.py
   (``make plots``) from the CI run on commit 7038787.

.. figure:: power_rails.png

   Power by rail at tt and 80 Mc/s, 50 bit periods. Generated by
   doc/plots.py (``make plots``) from the CI run on commit 7038787.

.. figure:: twirlq_core_layout.png

   twirlq_core, about 293 um by 122 um, with the front end, down-shifter,
   flip-flop and latch from left to right. Generated by layout/plot_layout.py
   (``make layout-png``).

.. figure:: bias_rate.png

   Bias of the model against its detected rate at 250 ps of model skew
   (eta 0.255 at tt), 1e7 bits a point with error bars of 1/(2 sqrt(1e7)),
   and the straight-line fit. Generated by doc/plots.py (``make plots``) from
   the CI run on commit 7038787.

Open items
----------

Every binding row of the specification is met in the run above except the
model's own edge check. ``signoff/pending`` lists that row with the rest of
the open work, and these are its items:

- **The model's edge prediction** (own row). The model's falling thresholds
  at codes 0 and 15, predicted from the rising thresholds and the hold
  instant at midscale, miss the extracted core's by 1.9 to 16.1 ps
  against 2 ps. The trim moves the decision on a rising q further in held volts than
  on a falling one, which a single threshold and hold instant cannot carry.
- **Solver tolerance of the trim figures.** Every probe of the trim search
  steps at 10 ps at reltol 1e-3. A study at ss_cold put that setting within
  0.41 ps of 5 ps steps, but at tt it lies 0.50 to 0.73 ps from them, over
  the 0.5 ps asked, and the study ran on the latch before the unit-cell
  array (design note on the solver settings of the trim search).
- **The crossings.** At the slow_cold and ss_bcs crossings the capture bench
  failed 1 bit of 20 on an earlier drawing of the latch (``make crossings``
  on commit 7eb4ba2). The crossings have not been run on the present latch.
- **q stage matching** (a figure of the plan). The q stage's rise and fall
  currents match to about 3 % (1 sigma, estimate) against the plan's 1 %.
- **Trim weights per unit** (a figure of the plan). They spread over 7.3 %
  at tt and 7.5 % at ss_cold against the plan's 5 %, because bits 0 and 1
  act 6 to 7 % less in the lower half of the codes (latch_eta on the
  extracted latch, commit fe12dfe).
- **Main job time.** ``make`` took 10 min 39 s (clean clone of commit
  f317c6b) against 5 minutes.
- **Simulation cost.** Per run on the extracted core the trim search takes
  106 to 175 CPU s against 150 s, the model 44 to 73 s against 60 s,
  capture 344 to 693 s against 240 s and the channel 812 s against 600 s,
  and CI took 47 minutes on 8 cores against the 45 allowed (CI run on commit
  a403043).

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
differs from sample to sample by tens of ps (-8.0 to +35.9 ps over the eight
ss_cold samples, trim bench, CI run on commit 7038787, extracted core).

twirlq has no feedback amplifier and no self-biased block. Every bias comes
from the bench current IBIAS (10 uA), so there is no loop stability or
start-up case to show.
