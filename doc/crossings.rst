.. ============================================================
.. crossings.rst -- block benches at the crossings of the ranges
.. ============================================================

Crossings and records
=====================

The sign-off corners pair slow transistors with a low supply and fast ones
with a high supply, and move the passives with the transistors. Each block's
shortest bench was also run once at the corners where the ranges cross the
other way, by ``make crossings`` (signoff sim of signoff/records/records.toml).
dsm_int1 is the extracted layout in these runs (int1_ac was run again on the
layout with the input pair's bodies on vdd). int2_ac,
summer_tran and quant were run again once dsm_int2, dsm_summer and dsm_quant
were drawn, on their extracted layouts. The clock, bias and trim benches ran
on schematics. The longer records come from ``make records``.

1. Crossing corners
-------------------

The corners below were run in addition to ss_cold, which is itself slow and
cold at 1.62 V.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res and cap
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_lowv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_rchigh
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_rchigh
     - ff
     - 1.98 V
     - 0 C
     - high

2. Results
----------

Every row of the project's and the specification's that these benches carry
was met at all five corners; no block stopped working. The table gives the
worst figure of each row over the five corners and the corner that set it.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - limit
     - worst of five corners
   * - int1_ac
     - gain_db
     - at least 60
     - 69.6 (ff_hot_lowv)
   * - int1_ac
     - pm_deg
     - at least 55
     - 84.8 (ff_hot_lowv)
   * - int1_ac
     - cm_pm_deg, cm1_pm_deg
     - at least 45
     - 81.6, 69.4 (ss_cold_rclow)
   * - int1_ac
     - tail_vsd_v, pair_vsd_v
     - at least 0.3, 0.2
     - 0.398 (ss_cold and ss_cold_rclow), 0.445 (ff_cold_rchigh)
   * - int2_ac
     - gain_db, pm_deg
     - at least 60, 55
     - 75.4 (ff_hot_lowv), 77.1 (ss_cold_rclow)
   * - int2_ac
     - cm_pm_deg, cm1_pm_deg
     - at least 45
     - 103.6 (ss_cold_rclow), 94.7 (ff_hot_lowv)
   * - quant
     - quant_offset_mv, quant_tdec_ns
     - within 10, at most 3
     - 0, 2.96 (ss_cold and ss_cold_rclow)
   * - clkgen
     - nonoverlap_min_ns, nonoverlap_max_ns
     - 3 to 15
     - 5.13 (ff_hot_lowv), 8.48 (ss_cold)
   * - clkgen
     - decision_window_ns, phase_width_min_ns
     - at least 5, 220
     - 13.3 (ff_hot_lowv), 232.2 (ss_cold)
   * - clkgen
     - delay_ns, edge_max_ns
     - 1 to 4, at most 1
     - 1.72 to 2.96, 0.58 (ss_cold)
   * - bias
     - vcm_v, v1cm_v, bias_current_ua
     - 0.89 to 0.91, 0.45 to 0.65, at most 50
     - 0.900, 0.482 to 0.578, 39.6
   * - trim_dac
     - trim_lsb_na
     - 110 to 180
     - 138.3 to 147.1
   * - summer_tran
     - summer_gain
     - 0.85 to 1
     - 0.8843 (ss_cold_rclow)
   * - tg_ron
     - tg_ron_max_ohm
     - at most 3000
     - 1516 (ss_cold)

The passives moved against the transistors matter most to the clock
generator, whose non-overlap and delays are RC products (5.1 to 8.5 ns of
non-overlap), and to ota1's phase margin through its zero resistors (84.8 to
93.5 deg at the fast corners). Neither comes near its row. On the drawn
layouts the low passives move ota2's phase margin from 82.4 deg (ss_cold) to
77.1 deg (ss_cold_rclow), with its loop crossing at 29.5 MHz against 26.3 MHz.

The quantizer's decision time is the tightest figure: 2.96 ns at ss_cold
against its 3 ns row, and 2.88 to 3.08 ns over the 20 mismatch samples that
signoff sim also ran at ss_cold (the row holds the run without mismatch). The
decision window is at least 5 ns at every corner, so a decision of 3.1 ns
still lands before p2d.

3. Sampled input charge
-----------------------

The input switches were run on a full-scale sine at ss_cold (tg_sine, make
records, signoff sim of signoff/records/records.toml at ss_cold, schematic
netlists of the switches). The bench holds the sampling network of dsm_int1: the low-threshold
input TGs, the three Cs1 units a side, the top-plate switches to refn and to
the virtual ground, and both reference TGs on each bottom plate, clocked by
dsm_clkgen. Every bottom plate starts each sample from refn, as after a DAC
phase. The sine is 1 V differential peak at 4 kHz, the edge of the band, over
512 cycles (exactly one period), and the charge over Cs1 is read after each
p1d fall. The table gives its tone and harmonics against full scale.

.. list-table::
   :header-rows: 1

   * - figure
     - dBFS
   * - tone
     - +0.008
   * - HD2
     - -167.4
   * - HD3
     - -86.5
   * - HD4
     - -165.7
   * - HD5
     - -103.0

HD3 at -86.5 dBFS for a full-scale input falls by about 12 dB at the
-6 dBFS level of the SNDR rows, so the input switches stay well below the
80 dB that the loop must reach. An earlier form of the bench at 48 kHz
(3 periods in 128 samples) gave -80.5 dBFS HD3 at ss_cold.

4. 0.9 V DC
-----------

0.9 V DC is the largest input that still makes the loop emit -1 bits, so it
gives the largest bottom-plate steps and the largest x2. mod_dc_tail (mod_dc
with ota1's tail recorded) ran at tt with 1.98 V and at ff_cold, where the
tail is tightest, and at ss_hot (1.62 V, 85 C), where the op-amps' output
ranges are least, with dsm_int1, dsm_int2, dsm_summer and dsm_quant
extracted (make records, corners tt_hiv_dc09, ff_cold_dc09 and ss_hot_dc09,
each run from a work tree of its own).

The table gives the figures over cycles 33 to 288. The bitstream mean is the
triangular mean of y (0.9 ideal). The lowest tail source-drain voltage is
taken against the supply source. The x1 and x2 peaks are the largest
differential outputs over the same cycles.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.98 V, 27 C
     - ff_cold
     - ss_hot
   * - lowest virtual ground (V)
     - -0.050
     - -0.049
     - 0.179
   * - highest virtual ground (V)
     - 0.464
     - 0.470
     - 0.520
   * - lowest tail source-drain voltage (V)
     - 0.948
     - 0.984
     - 0.519
   * - -1 bits of 256
     - 13
     - 13
     - 13
   * - bitstream mean
     - 0.9006
     - 0.9006
     - 0.9008
   * - x1 peak (V differential)
     - 0.661
     - 0.650
     - 0.501
   * - x2 peak (V differential)
     - 0.797
     - 0.761
     - 0.741

The virtual grounds stay above the -0.2 V of the vg_min row at the largest
input that steps the bottom plates. At the high supplies the tail keeps more
than 0.9 V, and the pair's own source-drain voltage (int1_ac, 0.45 V at
ff_cold) is the tighter one.

At ss_hot the model bench measures the output at which each op-amp's gain in
its integrator falls to half (int1_range and int2_range) as 0.986 V for ota1
and 0.989 V for ota2, differential (clean-clone CI run of commit 19d3afb). x1
peaks at 51 % of its range and x2 at 75 %, so ota2 is the op-amp that a
larger input or a lower supply would clip first.

5. First op-amp at every supply and temperature crossing
--------------------------------------------------------

int1_ac ran once on the extracted dsm_int1 at each crossing of both supply
ends and both temperature ends with each process, the passives following the
transistors (``make int1-corners``, signoff sim of
signoff/records/records.toml without mismatch). The table gives ota1's gain
and margin and the source-drain voltages of its tail and input pair.

.. list-table::
   :header-rows: 1

   * - corner
     - process, supply, temperature
     - gain (dB)
     - margin (deg)
     - tail (V)
     - pair (V)
   * - ss_cold
     - ss, 1.62 V, 0 C
     - 71.2
     - 97.3
     - 0.398
     - 0.639
   * - ss_hot
     - ss, 1.62 V, 85 C
     - 70.7
     - 94.6
     - 0.514
     - 0.567
   * - ss_cold_hiv
     - ss, 1.98 V, 0 C
     - 71.3
     - 94.3
     - 0.851
     - 0.545
   * - ss_hot_hiv
     - ss, 1.98 V, 85 C
     - 70.7
     - 92.2
     - 0.969
     - 0.471
   * - tt_cold_lowv
     - tt, 1.62 V, 0 C
     - 70.9
     - 91.7
     - 0.470
     - 0.594
   * - tt_hot_lowv
     - tt, 1.62 V, 85 C
     - 70.2
     - 89.6
     - 0.588
     - 0.519
   * - tt_cold_hiv
     - tt, 1.98 V, 0 C
     - 70.9
     - 89.3
     - 0.928
     - 0.495
   * - tt_hot_hiv
     - tt, 1.98 V, 85 C
     - 70.0
     - 87.6
     - 1.046
     - 0.421
   * - ff_cold_lowv
     - ff, 1.62 V, 0 C
     - 70.5
     - 86.1
     - 0.545
     - 0.546
   * - ff_hot_lowv
     - ff, 1.62 V, 85 C
     - 69.6
     - 84.8
     - 0.662
     - 0.472
   * - ff_cold
     - ff, 1.98 V, 0 C
     - 70.4
     - 84.2
     - 1.004
     - 0.446
   * - ff_hot_hiv
     - ff, 1.98 V, 85 C
     - 69.1
     - 83.1
     - 1.121
     - 0.372

The gain is least and the pair tightest at ff, 1.98 V and 85 C, where the
virtual grounds sit lowest (0.31 V) and the pair's threshold is lowest. The
tail is tightest at ss_cold. signoff/dsm_int1.toml holds the gain and margin
rows at ff, 1.98 V and 85 C (corner ff_hot) in CI.
