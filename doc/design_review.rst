Design review, second round
===========================

Two cases from a second reading of the plan held for it. Neither was simulated in the review; both
were run afterwards, and docs/review.md names the runs.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - After a long power-down, MN5's drain must climb about 0.7 V on MN5's own 12 nA feed before IC
       flows, and VBPC must then fall about 0.7 V on IC alone. The kick ends first, so wake-up at the
       slow corner runs past 50 us.
     - binding row wake
     - The kick precharges VCD from a VBPP copy and pulls VBPC towards its level, and ends on the
       same edge as the VBN and VCN boost.
     - wake bench at every corner
   * - S2
     - The wake bench took each output's final value from the end of its own run, so a circuit that
       never woke read 0 us.
     - bench fault
     - Finals come from a separate reference run at the working point, checked to lie in 85 to 125
       nA, and an output outside 2% at the end of its window counts as the whole window.
     - wake bench; planted fault injector_blocked; tests/test_measure.py
