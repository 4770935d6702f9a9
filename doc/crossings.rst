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
final layout, with the CMFB control track between the outputs). int2_ac,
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
     - 67.0 (ff_cold_rchigh)
   * - int1_ac
     - pm_deg
     - at least 55
     - 84.6 (ff_hot_lowv)
   * - int1_ac
     - cm_pm_deg, cm1_pm_deg
     - at least 45
     - 81.2, 69.3 (ss_cold_rclow)
   * - int1_ac
     - tail_vsd_v, pair_vsd_v
     - at least 0.3, 0.2
     - 0.487 (ss_cold), 0.251 (ff_cold_rchigh)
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
non-overlap), and to ota1's phase margin through its zero resistors (84.6 to
92.9 deg at the fast corners). Neither comes near its row. On the drawn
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
tail is tightest, on the extracted dsm_int1 with the rest of the signal path on
its schematic, and at ss_hot (1.62 V, 85 C), where the op-amps' output ranges
are least, with dsm_int1, dsm_int2, dsm_summer and dsm_quant all extracted
(make records, corner ss_hot_dc09).

The table gives the figures over cycles 33 to 288. The bitstream mean is the
triangular mean of y (0.9 ideal); the lowest tail source-drain voltage is
taken against the supply source. The x1 and x2 peaks are the largest
differential outputs over the same cycles, which the two earlier runs did not
print.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.98 V, 27 C
     - ff_cold
     - ss_hot
   * - lowest virtual ground (V)
     - -0.049
     - -0.033
     - 0.164
   * - highest virtual ground (V)
     - 0.470
     - 0.472
     - 0.522
   * - lowest tail source-drain voltage (V)
     - 1.137
     - 1.173
     - 0.630
   * - -1 bits of 256
     - 13
     - 13
     - 13
   * - bitstream mean
     - 0.9004
     - 0.9006
     - 0.9006
   * - x1 peak (V differential)
     -
     -
     - 0.540
   * - x2 peak (V differential)
     -
     -
     - 0.897

The virtual grounds stay above the -0.2 V of the vg_min row at the largest
input that steps the bottom plates. At the high supplies the tail keeps more
than 1.1 V, and the pair's own source-drain voltage (int1_ac, 0.25 V at
ff_cold) is the tighter one.

At ss_hot the model bench measures the output at which each op-amp's gain in
its integrator falls to half (int1_range and int2_range) as 0.95 V for ota1
and 0.99 V for ota2, differential. x1 peaks at 57 % of its range and x2 at
91 %, so ota2 is the op-amp that a larger input or a lower supply would clip
first.
