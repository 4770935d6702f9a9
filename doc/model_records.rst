.. ============================================================
.. model_records.rst -- SNDR, idle tones and spectra of the model
.. ============================================================

Model records
=============

These records were made with the real-number model (model/dsm_model.sv with
rtl/dsm_ctrl.sv and benches/model_tb.sv in Icarus) by python/model_records.py,
outside CI. The model takes its parameters from the files that the model bench
wrote, in the clean-clone CI run of signoff/dsm.toml on commit 19d3afb, with
dsm_int1, dsm_int2, dsm_summer and dsm_quant drawn and extracted
(build/signoff/dsm/spec/model/CORNER/model.params of that run), copied to
build/model_records/tt.params (tt) and build/model_records/ss_hot.params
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
summer_gain     0.89139      0.897113
vref            1            1
clock_hz        2.048e+06    2.048e+06
temp_k          300.15       358.15
gain1           3479.49      3432.61
beta1           0.657799     0.659394
cs1_f           1.02181e-12  1.15597e-12
slew1_v_us      27.9666      22.2005
tau1_ns         11.2814      15.0936
window1_ns      236.644      232.502
white1_v2hz     2.12729e-16  2.69596e-16
flicker1_v2     3.78663e-12  4.0432e-12
ugf1_hz         1.3245e+07   1.18069e+07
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
limit1_v        1.30961      0.98577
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
-100          -5.2          0.43 / 0.36          -5.5              0.44 / 0.36
-95           -0.3          0.43 / 0.37          -0.5              0.44 / 0.37
-90           4.6           0.43 / 0.36          4.5               0.44 / 0.37
-85           9.6           0.43 / 0.36          9.4               0.44 / 0.37
-80           14.7          0.43 / 0.36          14.3              0.44 / 0.37
-75           19.7          0.43 / 0.36          19.4              0.44 / 0.37
-70           24.4          0.43 / 0.36          24.2              0.44 / 0.36
-65           29.2          0.43 / 0.36          29.4              0.44 / 0.36
-60           34.6          0.45 / 0.37          34.2              0.45 / 0.37
-55           39.3          0.45 / 0.37          39.0              0.45 / 0.37
-50           44.1          0.45 / 0.37          44.2              0.45 / 0.37
-45           49.6          0.45 / 0.37          49.3              0.45 / 0.38
-40           54.2          0.45 / 0.37          53.8              0.45 / 0.38
-35           59.1          0.45 / 0.38          59.1              0.45 / 0.38
-30           64.5          0.44 / 0.39          64.0              0.45 / 0.39
-25           69.3          0.45 / 0.40          69.2              0.45 / 0.40
-20           73.9          0.44 / 0.42          73.8              0.44 / 0.42
-15           79.4          0.44 / 0.46          79.1              0.44 / 0.47
-10           84.4          0.45 / 0.54          84.2              0.44 / 0.54
-6            88.2          0.45 / 0.65          88.1              0.44 / 0.65
-5            88.9          0.44 / 0.67          88.9              0.44 / 0.67
-1            82.8          0.44 / 0.84          82.9              0.44 / 0.85
0             53.1          0.54 / 1.31          52.7              0.55 / 0.99
============  ============  ===================  ================  =======================

At tt the -6 dBFS tone gives 88.2 dB, against the specification's 86 dB, and the
highest SNDR is 88.9 dB at -5 dBFS. Above that level it falls to 82.8 dB at -1
dBFS and 53.1 dB at 0 dBFS. At 0 dBFS x2 reaches its limit of 1.30783 V
(limit2_v), so the loop is overloaded.

At ss_hot the -6 dBFS tone gives 88.1 dB, against the specification's 80 dB, and
the highest SNDR is 88.9 dB at -5 dBFS. Above that level it falls to 82.9 dB at
-1 dBFS and 52.7 dB at 0 dBFS. At 0 dBFS x2 reaches its limit of 0.98851 V
(limit2_v), so the loop is overloaded.

.. figure:: model_sndr.png

   SNDR against input level, model with the parameter files of the model bench
   at tt and ss_hot.

3. Spectrum at -1 dBFS
----------------------

The spectra below are those of the -1 dBFS runs, whose SNDR is 82.8 dB at tt and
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

3 of the 51 inputs showed a tone, as below.

=============  =========  ================  ============
DC input (mV)  tone (Hz)  above floor (dB)  level (dBFS)
=============  =========  ================  ============
1.25           2531       15.4              -99.6
1.5            3062       19.6              -97.8
1.75           3562       21.1              -96.2
=============  =========  ================  ============

Each of these tones lies within two bins of the DC input times the clock rate,
which stays in band only below 1.95 mV.

Every run takes the parameter file's seed (1), so all of them carry one noise
sequence. The largest bin of 46 of the 51 inputs is bin 25 (781 Hz, 10.0 to 11.6
dB above the floor). The 0 mV input run again with seed 2 has its largest bin at
438 Hz, 10.4 dB above the floor, where seed 1 gave 781 Hz and 11.3 dB, so the
781 Hz bin comes from the noise sequence, not from the loop.

.. figure:: model_idle_tones.png

   In-band spectrum and largest tone against DC input, model with the parameter
   file of the model bench at tt.
