.. ============================================================
.. design_review.rst -- review findings and their coverage
.. ============================================================

Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. A second reading of the plan and the specification
added two cases (11 and 12). The table below gives each finding with its
failing case, severity, fix and the test or run that covers it. "Pending"
marks coverage that belongs to a later part and stands in signoff/pending.

1. Findings
-----------

The findings of both readings are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Top plates reset to refn put ota1's virtual grounds at 0.49 V at
       1.62 V, where a PMOS pair has no headroom at ss_cold.
     - high
     - Top plates and virtual grounds reset to vss; the virtual-ground
       common mode is 0.9 V - vdd/2.
     - int1_ac and int2_ac print vg_cm_v and tail_vsd_v at every corner;
       rows ota1_tail and ota2_tail (at least 0.3 V); every op-amp row at
       ss_cold.
   * - 2
     - A 1 GH inductor from output to virtual ground biased the PMOS pair at
       0.9 V (cut off), and Middlebrook's loop gain read beta A as the gain.
     - high
     - DC path of 1 GH in series with a source of vo - vg; gain_db is
       vout/vin at the op-amp pins at 10 Hz; the deck stops when the
       operating point is off its linear range.
     - int1_ac, int2_ac (rows ota1_gain, ota1_pm, ota2_gain, ota2_pm).
   * - 3
     - One SC CMFB on a two-stage op-amp was positive feedback on the first
       stage, or left the first-stage outputs floating on the second.
     - high
     - Output SC CMFB on the second-stage PMOS loads; a continuous-time
       first-stage CM loop on the NMOS loads, referred to v1cm.
     - int1_ac and int2_ac print cm_pm_deg, cm1_pm_deg, cm_sign and
       cm1_sign (rows ota1_cm_pm, ota1_cm1_pm, ota1_cm_sign, ota1_cm1_sign
       and the same for ota2); mod_startup at every corner.
   * - 4
     - Cs2 bottom plates shorted and floating left ota2's virtual-ground
       common mode with no restoring path.
     - high
     - Cs2 bottom plates go to vcm in p2; rst ties the virtual grounds to
       vss.
     - mod_startup counts both input common modes in settle_cycles.
   * - 5
     - A standard-threshold input TG was about 30 kohm near 0.9 V at
       ss_cold.
     - medium
     - LVT input TGs (dsm_tgl), sized for at most 3 kohm.
     - tg_ron at every corner (row input_tg_ron). The sine run at ss_cold
       outside CI is pending.
   * - 6
     - The trim bench started the open-loop op-amp on a rail, and the search
       read a compressed step.
     - medium
     - rst held for the first 4 cycles, .ic on the CMFB control node, and a
       trial whose x1 lies outside +-0.3 V at the window start fails.
     - trim prints x1_start_max_v; tests/test_measure.py and
       tests/test_trim.py fail a trial that starts off range or lacks a
       vector.
   * - 7
     - Settling within 10 mV of 0.9 V might never happen, since the SC CMFB
       holds the output common mode only within 10 to 20 mV.
     - medium
     - Each common mode settles to its own final value (mean of the last 16
       cycles), sampled at each p1 fall.
     - mod_startup (row startup); tests of settle_cycles.
   * - 8
     - The DC mean read dout (0/1) against a +-1 ideal, and trim code 0 added
       -15.5 mV.
     - medium
     - y = 2 dout - 1; every bench but trim holds code 16.
     - tests/test_measure.py (a periodic pattern gives exactly 0.5, the
       swapped sign -0.5, raw dout a 50% error); mod_dc.
   * - 9
     - The sampled ota1 thermal noise was budgeted at 2.5e-11 V^2 instead of
       4e-11 V^2.
     - medium
     - Budget updated; the SNDR estimate is 88.3 dB at ss_hot.
     - The model's noise from .noise (row sndr_slow), pending with the
       model.
   * - 10
     - The trim rows seemed to run 40 samples at all four corners.
     - none
     - The rows name corners = ["tt"].
     - None needed.
   * - 11
     - At 1.98 V with +0.5 V (inp 1.24 V) the Cs1 bottom plate steps to
       refn and pulls a virtual ground below -0.2 V, where the off NMOS
       switches on it start to conduct.
     - medium
     - Not fixed yet. A low-threshold input pair with the Cs1 top plates
       reset to a raised bias keeps the virtual grounds above -0.2 V.
     - mod_dc prints vg_min_v at every corner (row vg_min, at least
       -0.2 V); the row stands in signoff/pending with its figure.
   * - 12
     - A start-up stuck with an op-amp's outputs at the rails has constant
       common modes and passes the settling test, with the bitstream stuck.
     - medium
     - settle_cycles is the run length unless the final output common modes
       lie within 50 mV of 0.9 V, the virtual grounds within 50 mV of their
       design values, and the triangular mean of y over the last 64 cycles
       within 5% of 0.5 (a plain mean of 64 bits moves 6% with the pattern's
       phase).
     - mod_startup; tests/test_measure.py
       (test_never_settling_or_unhealthy_run_gives_its_length).
