.. ============================================================
.. model_records.rst -- SNDR, idle tones and spectra of the model
.. ============================================================

Model records
=============

These records were made with the real-number model (model/dsm_model.sv with
rtl/dsm_ctrl.sv and benches/model_tb.sv in Icarus) by python/model_records.py,
outside CI. The model takes its parameters from the files that the model bench
wrote, in the clean-clone CI run of signoff/dsm.toml on commit 3e8f1e8, with
dsm_int1, dsm_int2, dsm_summer and dsm_quant drawn and extracted
(build/signoff/dsm/spec/model/CORNER/model.params of that run; the records were
run from equal files written by ``signoff sim signoff/dsm.toml model --corner
CORNER`` on commit 645f40c), copied to build/model_records/tt.params (tt) and
build/model_records/ss_hot.params (ss_hot). Every run settles for 512 cycles
after reset and then records 65536 cycles of the bitstream, which are measured
with a Hann window. The band is bins 3 to 128 (94 Hz to 4 kHz), and the test
tone is bin 33 (1031.25 Hz), with the signal taken as its bin and two bins
either side. Full scale is a 1.0 V differential peak.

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
summer_gain     0.89139      0.897113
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
gain2           7735.8       6244.96
beta2           0.183546     0.159165
cs2_f           3.57035e-13  4.13213e-13
slew2_v_us      47.6511      20.6664
tau2_ns         7.3224       11.2221
window2_ns      236.686      232.518
white2_v2hz     6.37819e-16  5.1449e-16
flicker2_v2     4.99962e-11  3.84712e-11
ugf2_hz         2.0022e+07   1.70047e+07
csum_f          2.0402e-13   2.36122e-13
quant_offset_v  0.016568     0.016568
limit1_v        1.29157      0.951418
limit2_v        1.30783      0.98851
seed            1            1
==============  ===========  ===========

2. SNDR against input level
---------------------------

The table gives the SNDR of each level and the largest state magnitudes over the
recorded cycles.

============  ============  ===================  ================  =======================
level (dBFS)  SNDR tt (dB)  x1 / x2 peak tt (V)  SNDR ss_hot (dB)  x1 / x2 peak ss_hot (V)
============  ============  ===================  ================  =======================
-100          -5.5          0.44 / 0.37          -5.5              0.44 / 0.37
-95           -0.4          0.44 / 0.37          -0.8              0.44 / 0.37
-90           4.4           0.44 / 0.37          4.3               0.44 / 0.37
-85           9.4           0.44 / 0.37          9.2               0.44 / 0.37
-80           14.5          0.44 / 0.37          14.1              0.44 / 0.37
-75           19.5          0.44 / 0.37          19.2              0.44 / 0.37
-70           24.4          0.44 / 0.37          24.2              0.44 / 0.36
-65           29.3          0.44 / 0.37          29.5              0.44 / 0.36
-60           34.4          0.45 / 0.37          34.2              0.45 / 0.37
-55           39.1          0.45 / 0.37          38.5              0.45 / 0.37
-50           44.3          0.45 / 0.37          43.8              0.45 / 0.37
-45           49.3          0.45 / 0.38          49.3              0.45 / 0.37
-40           54.1          0.45 / 0.37          53.8              0.44 / 0.38
-35           59.2          0.45 / 0.38          59.1              0.44 / 0.38
-30           64.4          0.45 / 0.39          64.0              0.45 / 0.39
-25           69.2          0.44 / 0.40          69.0              0.45 / 0.40
-20           74.0          0.44 / 0.43          73.5              0.44 / 0.42
-15           79.3          0.44 / 0.47          78.9              0.44 / 0.46
-10           84.2          0.44 / 0.54          84.0              0.45 / 0.53
-6            88.0          0.44 / 0.65          88.2              0.45 / 0.65
-5            89.1          0.44 / 0.67          88.8              0.44 / 0.67
-1            82.7          0.44 / 0.87          82.6              0.44 / 0.86
0             53.1          0.54 / 1.31          52.6              0.55 / 0.99
============  ============  ===================  ================  =======================

At tt the -6 dBFS tone gives 88.0 dB, against the specification's 86 dB, and the
highest SNDR is 89.1 dB at -5 dBFS. Above that level it falls to 82.7 dB at -1
dBFS and 53.1 dB at 0 dBFS. At 0 dBFS x2 reaches its limit of 1.30783 V
(limit2_v), so the loop is overloaded.

At ss_hot the -6 dBFS tone gives 88.2 dB, against the specification's 80 dB, and
the highest SNDR is 88.8 dB at -5 dBFS. Above that level it falls to 82.6 dB at
-1 dBFS and 52.6 dB at 0 dBFS. At 0 dBFS x2 reaches its limit of 0.98851 V
(limit2_v), so the loop is overloaded.

.. figure:: model_sndr.png

   SNDR against input level, model with the parameter files of the model bench
   at tt and ss_hot.

3. Spectrum at -1 dBFS
----------------------

The spectra below are those of the -1 dBFS runs, whose SNDR is 82.7 dB at tt and
82.6 dB at ss_hot.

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
1.25           2531       13.2              -99.8
1.5            3062       18.0              -98.1
1.75           3562       19.1              -96.2
9              781        12.1              -106.4
=============  =========  ================  ============

Every run takes the parameter file's seed (1), so all of them carry one noise
sequence. The largest bin of 45 of the 51 inputs is bin 25 (781 Hz, 10.8 to 12.1
dB above the floor). The 0 mV input run again with seed 2 has its largest bin at
438 Hz, 10.4 dB above the floor, where seed 1 gave 781 Hz and 11.5 dB, so the
781 Hz bin comes from the noise sequence, not from the loop.

.. figure:: model_idle_tones.png

   In-band spectrum and largest tone against DC input, model with the parameter
   file of the model bench at tt.
