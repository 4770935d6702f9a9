.. ============================================================
.. design_review.rst -- review findings and their coverage
.. ============================================================

Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. A second reading of the plan and the specification
added two cases (11 and 12), and a reading of the first cut's netlists and
waveforms with a review of the revised plan added findings 13 to 21. A third
reading, of the signed-off design before the rest of the signal path was
drawn, added findings 27 to 29. The table
below gives each finding with its failing case, severity, fix and the test or
run that covers it. "Pending" marks coverage that belongs to a later part and
stands in signoff/pending.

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
     - tg_ron at every corner (row input_tg_ron); the sine run at ss_cold
       outside CI (tg_sine, make records), recorded in the crossings
       record.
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
     - The model bench takes each op-amp's white and 1/f input noise from
       .noise at the corner, with the white part folded over the
       closed-loop bandwidth (rows sndr_slow and sndr_typ).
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
     - Fixed as finding 13.
     - mod_dc prints vg_min_v at every corner (row vg_min, at least
       -0.2 V).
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
   * - 13
     - ota1's virtual grounds fell to -0.35 V at tt and -0.45 V at ff_cold
       (mod_dc, first cut), where the off NMOS switches and the junctions on
       them conduct.
     - high
     - pfet_01v8_lvt input pair; the Cs1 top plates and ota1's reset level at
       refn, so the virtual-ground common mode is refn + 0.9 V - vdd/2.
     - Row vg_min at every corner (mod_dc); row ota1_tail and the new row
       ota1_pair (int1_ac); 0.9 V DC at ff_cold and at tt 1.98 V outside CI
       with the count of -1 bits (mod_dc_tail, make records).
   * - 14
     - The leaf schematics were grids typed out by a script, with a label on
       every pin and no wires.
     - medium
     - Every leaf drawn by hand in xschem with wires, stubs and size
       reasons; the writer and its device lists removed.
     - The sorted device lines of every leaf netlist compared before and
       after, with no change but the intended ones; LVS of dsm_int1
       (signoff/dsm_int1.toml).
   * - 15
     - int1_ac read instance currents and drove inner nets by instance
       path, which the flat, renumbered extracted netlist lacks.
     - high
     - Break resistances from the 10 uA DC injection as dV / 10 uA; every
       driven or probed inner net labelled in the layout; the deck stops on
       a break resistance outside 0.1 to 100 ohm and on any probed node that
       reads above 1 Gohm at 1 MHz.
     - int1_ac on the extracted netlist at every corner in both
       configurations (row ota1_pm_extracted).
   * - 16
     - A 288-cycle mod_dc run took 516 s at tt and 986 s at ff_cold, and a
       trim sample 147 s.
     - medium
     - The quantizer clocked from the clock input buffer, so that the
       modulator runs at the default reltol with trtol 20; the trim bench at
       trtol 20 with an 8-cycle window.
     - CPU times of mod_dc, trim, the model bench and the agreement run,
       and the CI wall time, in the README; the 4-minute target for mod_dc
       at tt is met on the schematic and missed on the extracted layout, and
       stands in signoff/pending.
   * - 17
     - int1_ac held vo - vg = vdd/2, which after finding 13 biased the pair
       at the old virtual ground, in triode at 1.98 V.
     - high
     - The DC path holds vo - vg = vdd/2 - refn from the bench's own refn;
       the deck fails if the virtual-ground common mode lies more than
       20 mV off its design value, and prints the pair's own source-drain
       voltage.
     - int1_ac at every corner (rows ota1_gain, ota1_tail, ota1_pair).
   * - 18
     - The 33 x 33 um Miller caps and the W = 1 um zero resistors were
       sizes that the kit's generators do not draw.
     - high
     - Two 23.4 x 23.4 um units a side; zero resistors at W = 1.41 um,
       L = 8.5 um. The layout script stops on any device that a generator
       clamped.
     - LVS of dsm_int1; int1_ac.
   * - 19
     - The plan read a quantizer offset from a tie-valued +0.5 V DC input.
     - medium
     - The offset comes from the quant bench and its mismatch run. The model
       bench runs the quant bench at the corner and on five fixed seeds, and
       the model decides with the static offset plus three sigma.
     - Row quant_offset_mismatch (sigma of 20 samples); the model bench's
       printed parameters (quant_offset_mv, quant_offset_sigma_mv);
       model_agreement.
   * - 20
     - At exactly 1.0 V DC the loop emits no -1 bit, so a full-scale DC run
       shows nothing.
     - medium
     - The outside-CI case is 0.9 V DC, with the count of -1 bits recorded.
     - mod_dc_tail at ff_cold and at tt 1.98 V (make records).
   * - 21
     - make run on a fresh clone printed nothing for 9 minutes and failed,
       since signoff sim exits 1 on a missed row.
     - medium
     - make run says what it simulates and for how long, draws its picture
       and prints the rows whatever they show, and fails only where the
       simulation gave no figures.
     - make run on a fresh clone with an empty HOME.
   * - 27
     - The model clipped x1 and x2 at 0.6 and 0.9 V differential, the plan's
       swing budgets, which no bench measured; at -1 dBFS the model's x2 sat
       at its clip.
     - medium
     - The range benches int1_range and int2_range hold each op-amp in its
       integrating phase, step its differential output out from zero in both
       directions and read its own gain at its pins. The model bench takes
       the smaller output at which that gain falls to half as the model's
       clip at the corner.
     - The model bench prints ota1_range_v and ota2_range_v at tt and
       ss_hot; the SNDR sweep and the -1 dBFS record are made again from
       them (make model-records).
   * - 28
     - The 0.9 V DC records ran at tt 1.98 V and ff_cold, where the tail is
       tightest, and left out 1.62 V, where ota2's output range is least.
     - medium
     - The same record at ss_hot (1.62 V, 85 C), with mod_dc's x1 and x2
       peaks printed.
     - mod_dc_tail at ss_hot_dc09 (make records); doc/crossings.rst compares
       the peaks with the measured ranges.
   * - 29
     - Op-amp noise, not kT/C, sets the noise floor: ota1's input pair adds
       about 0.87 pF at each virtual ground, so its noise reaches the input
       1.75 times larger.
     - none
     - None needed. Later power or SNDR work starts at ota1's input pair.
     - None needed.
   * - 30
     - At ff, 1.98 V, 85 C the virtual grounds sit at 0.31 V and the LVT
       pair keeps 0.16 V; ota1's gain is 55.5 dB.
     - high
     - Pair bodies on vdd; 69.1 dB there.
     - int1_ac at ff_hot in signoff/dsm_int1.toml; make int1-corners.
