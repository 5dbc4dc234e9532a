Crossings
=========

The corners in the specification pair slow transistors with low supplies,
cold and slow passives, and fast transistors with high supplies, heat and
fast passives. The crossings below take the other pairings that its ranges
allow, and each block's shortest bench was run there once, outside CI, with
``make crossings`` (configuration ``crossings/twirlq_crossings.toml``). The
dead-time deck covers the front end and down-shifter, the capture bench the
whole channel with the flip-flop, and ``latch_eta`` the latch alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD, VDDHV
     - Temperature
     - Passives
   * - ``slow_cold``
     - ss
     - 1.08 V, 2.97 V
     - -40 C
     - wcs
   * - ``fast_hot_low``
     - ff
     - 1.08 V, 2.97 V
     - 85 C
     - bcs
   * - ``ss_bcs``
     - ss
     - 1.08 V, 2.97 V
     - -40 C
     - bcs
   * - ``ff_wcs``
     - ff
     - 1.32 V, 3.63 V
     - 85 C
     - wcs

Results
-------

The run was made on commit 7eb4ba2, on the extracted core and the extracted
redrawn latch, the same circuit as the CI run on commit d018737. The kit's
standard cells that drive and load the benches are simulated from their SPICE
netlists, which is why signoff's lines say "on the schematic" for the decks.
Failures are kept in the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``slow_cold``
     - ``fast_hot_low``
     - ``ss_bcs``
     - ``ff_wcs``
   * - Dead time (worst of one avalanche and one just after re-arm)
     - 4 to 8 ns
     - 6.47 ns
     - 5.74 ns
     - 5.56 ns
     - 6.85 ns
   * - Missed, extra and dead-time toggles (capture, 20 bit periods)
     - 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Detected rate
     - 70 to 90 Mc/s
     - 80.1 Mc/s
     - 79.2 Mc/s
     - 79.9 Mc/s
     - 77.2 Mc/s
   * - Latched bits wrong or not at a full level 2 ns after the edge
     - 0
     - 1 (fails)
     - 0
     - 1 (fails)
     - 0
   * - eta range about midscale, latch alone
     - stretch, 0.040
     - 0.031
     - 0.040
     - 0.029
     - 0.038
   * - Largest eta step, latch alone
     - stretch, 0.010
     - 0.0073
     - 0.0098
     - 0.0066
     - 0.0091

What the table shows:

- The front end keeps its dead time between 5.6 and 6.9 ns, and the channel
  counts every event exactly once at all four crossings.
- The redrawn latch decides in time at the fast crossings. At the two slow
  ones one bit of 20 failed the check, as at ss_cold: ``slow_cold`` pairs the
  same process, supplies, temperature and passives as the specification's
  ss_cold corner, and gave the same 327 events and the same failing bit.
  ``ss_bcs`` adds fast passives to the slow transistors and fails one bit
  too. The design note on the latch's decision time has the cause, a sample
  close to a q crossing that leaves the latch near its threshold, and the
  row stands in ``signoff/pending`` (capture_bit_errors, and crossings_latch
  for these two crossings).
- ``latch_eta`` now gives a figure at every crossing; at ``ss_bcs`` the first
  drawn latch had stopped with "timestep too small".
- The eta range stays below the stretch target at the slow crossings, as at
  the specification's corners (0.031 to 0.035 in the CI run on commit
  d018737).
- Capture took 494 to 567 CPU s a run with the four runs and the other
  benches sharing the machine.

No case from the crossings was added as a row of the sign-off configuration:
the failing row is already a failing locked row at the specification's own
ss_cold corner, and it is listed as open.

The first drawn latch (commit fa192ab) had failed 9 to 12 bits of 20 at
every crossing, with BIT settling 2.0 to 4.5 ns after the edge.
