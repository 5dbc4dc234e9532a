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

The run was made on commit fa192ab, on the extracted core and the extracted
latch as they were drawn then, before the latch's matched nets were shielded.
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
     - 6.46 ns
     - 5.73 ns
     - 5.56 ns
     - 6.87 ns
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
     - 9 (fails)
     - 12 (fails)
     - 11 (fails)
     - 10 (fails)
   * - eta range about midscale, latch alone
     - stretch, 0.040
     - 0.025
     - 0.033
     - no figure
     - 0.032

What the table shows:

- The front end keeps its dead time between 5.6 and 6.9 ns, and the channel
  counts every event exactly once at all four crossings.
- The latch is too slow on the extracted core at every crossing. BIT settled
  3.9 to 4.5 ns after the edge at ``slow_cold`` and 2.0 to 2.3 ns at
  ``ff_wcs``, against 2 ns, so the bits fail the validity check, not the
  comparison with q. The same holds at the specification's own corners. The
  cause and the planned fix are in the design note on the latch's decision
  time, and the capture and channel rows stand in ``signoff/pending``.
- ``latch_eta`` at ``ss_bcs`` stopped with "timestep too small" on node ibq
  at 12 us, so it gave no figure. The deck has no retry of its own.
- The eta range of the extracted latch is 0.025 to 0.033, below the 0.045
  of the schematic at tt, because the drawn latch adds about 50 fF of wiring
  to each integrating node.

No case from the crossings was added as a row of the sign-off configuration:
every failure above is already a failure of a locked row at the
specification's own corners, and those rows are listed as open.
