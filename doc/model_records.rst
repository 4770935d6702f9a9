.. ============================================================
.. model_records.rst -- SNDR, idle tones and spectra of the model
.. ============================================================

Model records
=============

These records were made with the real-number model (model/dsm_model.sv with
rtl/dsm_ctrl.sv and benches/model_tb.sv in Icarus) by python/model_records.py,
outside CI. The model takes its parameters from the files that the model bench
wrote, at tt and ss_hot in the clean-clone CI run of signoff/dsm.toml on commit
e16d4a5 (build/signoff/dsm/spec/model/CORNER/model.params of that run), copied
to build/model_records/tt.params (tt) and build/model_records/ss_hot.params
(ss_hot). Every run settles for 512 cycles after reset and then records 65536
cycles of the bitstream, which are measured with a Hann window. The band is bins
3 to 128 (94 Hz to 4 kHz), and the test tone is bin 33 (1031.25 Hz), with the
signal taken as its bin and two bins either side. Full scale is a 1.0 V
differential peak.

1. Parameters
-------------

The parameter files held the values below.

==============  ===========  ===========
name            tt           ss_hot
==============  ===========  ===========
k1              0.3          0.3
k2              0.7          0.7
w_u             1            1
w_x1            2            2
w_x2            1            1
summer_gain     0.936435     0.93632
vref            1            1
clock_hz        2.048e+06    2.048e+06
temp_k          300.15       358.15
gain1           3071.81      3246.38
beta1           0.651025     0.654964
cs1_f           1.02181e-12  1.15597e-12
slew1_v_us      28.6735      22.3176
tau1_ns         12.4899      15.9241
window1_ns      236.644      232.503
white1_v2hz     2.45858e-16  2.91725e-16
flicker1_v2     3.83577e-12  4.00179e-12
ugf1_hz         1.20588e+07  1.12094e+07
gain2           7743.46      6248.06
beta2           0.228595     0.163699
cs2_f           3.57035e-13  4.13213e-13
slew2_v_us      50.2685      32.5291
tau2_ns         7.10838      10.6613
window2_ns      236.245      232.713
white2_v2hz     8.68006e-16  4.81824e-16
flicker2_v2     6.79732e-11  3.60145e-11
ugf2_hz         2.25847e+07  1.91292e+07
csum_f          2.0402e-13   2.36122e-13
quant_offset_v  0.00722496   0.00722496
limit1_v        0.6          0.6
limit2_v        0.9          0.9
seed            1            1
==============  ===========  ===========

2. SNDR against input level
---------------------------

The table gives the SNDR of each level and the largest state magnitudes over the
recorded cycles.

============  ============  ===================  ================  =======================
level (dBFS)  SNDR tt (dB)  x1 / x2 peak tt (V)  SNDR ss_hot (dB)  x1 / x2 peak ss_hot (V)
============  ============  ===================  ================  =======================
-100          -5.4          0.44 / 0.32          -5.6              0.44 / 0.33
-95           -0.5          0.44 / 0.32          -0.7              0.44 / 0.32
-90           4.5           0.44 / 0.32          4.4               0.44 / 0.32
-85           9.5           0.44 / 0.32          9.1               0.44 / 0.32
-80           14.3          0.44 / 0.32          14.2              0.44 / 0.32
-75           19.5          0.44 / 0.32          19.2              0.44 / 0.32
-70           24.5          0.44 / 0.32          24.1              0.44 / 0.32
-65           29.2          0.44 / 0.33          29.1              0.44 / 0.32
-60           34.4          0.45 / 0.33          34.3              0.45 / 0.32
-55           39.0          0.45 / 0.33          38.9              0.45 / 0.33
-50           43.6          0.45 / 0.33          43.7              0.45 / 0.33
-45           49.4          0.45 / 0.33          49.0              0.45 / 0.33
-40           54.3          0.45 / 0.33          53.9              0.45 / 0.34
-35           59.2          0.45 / 0.34          58.8              0.44 / 0.34
-30           63.8          0.45 / 0.34          63.9              0.45 / 0.35
-25           69.2          0.45 / 0.36          69.2              0.44 / 0.36
-20           74.3          0.45 / 0.38          74.2              0.45 / 0.38
-15           79.3          0.44 / 0.42          78.9              0.44 / 0.42
-10           84.1          0.44 / 0.50          83.8              0.44 / 0.49
-6            88.1          0.43 / 0.60          88.0              0.44 / 0.61
-5            88.8          0.44 / 0.63          88.6              0.44 / 0.62
-1            82.9          0.43 / 0.84          82.9              0.43 / 0.86
0             52.5          0.55 / 0.90          52.6              0.55 / 0.90
============  ============  ===================  ================  =======================

At tt the -6 dBFS tone gives 88.1 dB, against the specification's 86 dB, and the
highest SNDR is 88.8 dB at -5 dBFS. Above that level it falls to 82.9 dB at -1
dBFS and 52.5 dB at 0 dBFS. At 0 dBFS x2 reaches its limit of 0.9 V (limit2_v),
so the loop is overloaded.

At ss_hot the -6 dBFS tone gives 88.0 dB, against the specification's 80 dB, and
the highest SNDR is 88.6 dB at -5 dBFS. Above that level it falls to 82.9 dB at
-1 dBFS and 52.6 dB at 0 dBFS. At 0 dBFS x2 reaches its limit of 0.9 V
(limit2_v), so the loop is overloaded.

.. figure:: model_sndr.png

   SNDR against input level, model with the parameter files of the model bench
   at tt and ss_hot.

3. Spectrum at -1 dBFS
----------------------

The spectra below are those of the -1 dBFS runs, whose SNDR is 82.9 dB at tt and
82.9 dB at ss_hot.

.. figure:: model_spectrum.png

   Bitstream spectrum at -1 dBFS, model with the parameter files of the model
   bench at tt and ss_hot.

4. Idle tones
-------------

Small DC inputs from 0 to 20 mV differential were run at tt. For each input the
in-band bin that stands highest above the median of its neighbours (eight bins
either side beyond the tone's own skirt) is taken as its largest tone, and a
height of 12 dB or more counts as a tone above the noise floor.

4 of the 51 inputs showed a tone, as below.

=============  =========  ================  ============
DC input (mV)  tone (Hz)  above floor (dB)  level (dBFS)
=============  =========  ================  ============
1.25           2531       14.2              -100.0
1.5            3062       19.0              -97.5
1.75           3562       17.4              -96.3
4              781        12.0              -106.3
=============  =========  ================  ============

Every run takes the parameter file's seed (1), so all of them carry one noise
sequence. The largest bin of 44 of the 51 inputs is bin 25 (781 Hz, 10.3 to 12.0
dB above the floor). The 0 mV input run again with seed 2 has its largest bin at
438 Hz, 10.3 dB above the floor, where seed 1 gave 781 Hz and 11.6 dB, so the
781 Hz bin comes from the noise sequence, not from the loop.

.. figure:: model_idle_tones.png

   In-band spectrum and largest tone against DC input, model with the parameter
   file of the model bench at tt.
