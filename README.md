# DSM2: audio delta-sigma modulator on SKY130

DSM2 is the audio front end of a voice sensor chip: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator on SKY130. It
converts a 2 Vpp differential input to a bitstream at 2.048 MHz for a 4 kHz
band (OSR 256), for a decimator on the same chip. The loop is the
low-distortion feedforward form, with the input fed forward to a passive
capacitive summer at the quantizer, so the first integrator carries only
shaped quantization error. A 5-bit current DAC on the first op-amp's loads
trims the input offset in steps of about 1.16 mV of input, set in production
by a successive-approximation search against a DC offset bench. Each step up
of the code raises the bitstream's mean at zero input.

## 1 Block diagram

```
 inp/inn ──┬─────────────────────────────────────────────────┐ u
           v                                                 v
 refp ──>┌──────────┐ x1 ┌──────────┐ x2               ┌──────────┐ sump/sumn ┌──────────┐ bit ┌──────────┐
 refn ──>│ dsm_int1 │─┬─>│ dsm_int2 │─────────────────>│dsm_summer│──────────>│ dsm_quant│─┬──>│ dsm_ctrl │──> dout, valid
         │  k = 0.3 │ │  │  k = 0.7 │                  │  1:2:1   │           │ StrongARM│ │   │ RTL      │
         │  drawn   │ │  │  drawn   │                  │  drawn   │           │  drawn   │ │   └──────────┘
         └────^─────┘ └──────────────── x1 ───────────>└──────────┘           └──────────┘ │        │ rst
              │ bit, bitb (reference DAC)                                                  │        v integrators
              └────────────────────────────────────────────────────────────────────────────┘
 schematic: dsm_clkgen (clk -> p1 p1d p2 p2d, complements, qclk), dsm_bias (ibias -> nb pb ntrim vcm v1cm), dsm_trim (trim[4:0])
```

The loop is, in volts differential for cycle n:

    vq[n]   = u[n] + 2 x1[n] + x2[n]
    y[n]    = sign(vq[n])
    x1[n+1] = x1[n] + 0.3 (u[n] - y[n])
    x2[n+1] = x2[n] + 0.7 x1[n]

The leaf cells (ota1, ota2, the switches, the DAC select gates, the second
integrator's switch bank, dsm_summer, dsm_quant, dsm_clkgen, dsm_bias,
dsm_trim) are xschem schematics in xschem/, drawn by hand with the reason for
each size beside its device. The compositions dsm_int1, dsm_int2 and dsm_top
are hand-written SPICE in spice/. The control logic rtl/dsm_ctrl.sv runs in
Icarus through ngspice's d_cosim in the whole-modulator benches.

ota1 has a pfet_01v8_lvt input pair. The Cs1 top plates reset to refn in p1,
and the integrator reset ties ota1's virtual grounds to refn, so their common
mode sits at refn + 0.9 V - vdd/2 (0.31 to 0.49 V) and stays above vss when
the bottom plates step. The pair's bodies are on vdd. The body effect raises
its threshold most where the supply is high and the virtual grounds lowest,
which keeps the pair in saturation with fast transistors at 1.98 V and 85 C.
The quantizer is clocked by qclk, the clock input buffer's inverted copy of
clk, so it decides at the clk fall, while p1d still holds the summer.

The signal path is drawn in Magic Tcl with the kit's device generators, one
script a block in layout/, each sourcing the drawing primitives of
layout/draw.tcl. The blocks marked drawn above each have a configuration of
kind analog that signs off DRC, LVS and one row on the extracted block, and
every modulator bench simulates their extracted layouts (capacitance only).
dsm_clkgen, dsm_bias and dsm_trim are still simulated as schematics with
estimated wire loads. The drawn blocks are these.

| block | arrangement | area (um2) |
|---|---|---|
| dsm_int1 | Cs1/Ci1 in one common-centroid array of 26 units in a ring of dummies, ABBA input pair in two rows, interdigitated loads, second stage mirrored | 74900 |
| dsm_int2 | Cs2/Ci2 (34 units of 4.9 um) in one common-centroid array in a ring of dummies, ABBA input pair with end dummies, second stage and CMFB mirrored, switch columns beside the array | 28692 |
| dsm_summer | the 1:2:1 units of both halves in a common-centroid row pair in a ring of dummies, equal top-plate tracks, switch banks turned about the centre | 4510 |
| dsm_quant | input pair interdigitated with end dummies, regeneration and precharge devices mirrored about the axis, equal op/on tracks, latch and buffers beside | 1257 |

The areas are the area_um2 figures of the clean-clone CI run of commit
19d3afb.

![dsm_int1 layout](doc/dsm_int1_layout.png)

![dsm_int2 layout](doc/dsm_int2_layout.png)

![dsm_summer layout](doc/dsm_summer_layout.png) ![dsm_quant layout](doc/dsm_quant_layout.png)

## 2 Results

The tables below give the figures of the CI run of `signoff run` on a clean
clone of commit 19d3afb (configuration dsm, kind models, and dsm_int1,
dsm_int2, dsm_summer and dsm_quant, kind analog), in which every
configuration ended in SIGNOFF PASS. A limit is the specification's; rows
marked "project" are the project's own block budgets. The netlist column says
what was simulated: "extracted" is the four drawn blocks extracted with
dsm_clkgen, dsm_bias and dsm_trim on their schematics, "extracted block" is
the named block's own extraction in a bench of that block alone. signoff
prints the modulator's rows as "met on the schematic" because three blocks
are still schematics. Every row and corner not met, and every part not built
yet, stands in signoff/pending with its reason.

### 2.1 Modulator and op-amps

The rows of the modulator and both op-amps at the four corners are these.

| row | bench | netlist | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| function_typ, dc_mean: mean error (%) | mod_dc | extracted | at most 1 | 0.170 | 0.194 | 0.194 | 0.145 |
| power (mW) | mod_dc | extracted | at most 1.5, tt | 0.505 | | | |
| startup: cycles to settle | mod_startup | extracted | at most 32 | 16 | 20 | 20 | 17 |
| vg_min: lowest virtual ground (V), project | mod_dc | extracted | at least -0.2 | 0.130 | 0.253 | 0.222 | 0.033 |
| ota1_gain (dB) | int1_ac | extracted | at least 60 | 70.8 | 70.7 | 71.2 | 70.4 |
| ota1_pm (deg) | int1_ac | extracted | at least 55 | 89.2 | 94.6 | 97.3 | 84.2 |
| ota1_cm_pm (deg) | int1_ac | extracted | at least 45 | 86.7 | 87.8 | 85.2 | 85.9 |
| ota1_tail (V), project | int1_ac | extracted | at least 0.3 | 0.735 | 0.514 | 0.398 | 1.004 |
| ota1_pair (V), project | int1_ac | extracted | at least 0.2 | 0.523 | 0.567 | 0.639 | 0.446 |
| ota2_gain (dB) | int2_ac | extracted | at least 60 | 77.8 | 75.9 | 78.5 | 78.4 |
| ota2_pm (deg) | int2_ac | extracted | at least 55 | 82.6 | 87.0 | 82.4 | 78.2 |
| ota2_cm_pm (deg) | int2_ac | extracted | at least 45 | 106.6 | 107.3 | 105.1 | 106.2 |
| quant_decision (ns), project | quant | extracted block | at most 3 | 2.18 | 2.80 | 2.96 | 1.74 |
| summer_weight, project | summer_tran | extracted block | 0.85 to 1 | 0.891 | 0.897 | 0.897 | 0.884 |

The locked labels of the ota2 rows still say schematic, from the time before
dsm_int2 was drawn; the run simulated its extracted layout. The four drawn
blocks' own rows are met at every corner with zero DRC errors and an LVS
match: ota1_pm_extracted and ota1_gain_extracted (the int1_ac figures above),
ota2_pm_extracted (the int2_ac margin above), quant_offset_extracted (0 mV at
every corner, within +-5 mV) and summer_weight_extracted (the summer_tran
gain above). The
op-amp's input noise over 94 Hz to 4 kHz, an estimate from .noise in the
integrating phase (ngspice has no periodic noise analysis), is 3.76, 3.91,
3.71 and 3.57 uV rms at tt, ss_hot, ss_cold and ff_cold (int1_ac,
extracted).

signoff/dsm_int1.toml also runs int1_ac at ff_hot (fast transistors, 1.98 V,
85 C, passives low), where the virtual grounds sit lowest and the pair's
threshold is lowest. There ota1's gain is 69.1 dB and its phase margin
83.1 deg (int1_ac, ff_hot, extracted block, same CI run).

The quantizer's decision time is the tightest figure, 2.96 ns at ss_cold
against its 3 ns row. The summer's gain is about 6 % below the schematic's
0.95, from the wiring of its top plates. The project's other block rows (CM
loop signs and first-stage margins, input TG on-resistance, clock timing,
quantizer offset and held decisions, bias levels, trim LSB) are met at every
corner, and the mismatch rows (20 fixed-seed samples at tt) give a quantizer
offset sigma of 3.72 mV on the extracted quantizer and first-stage CM errors
from -8.3 to +9.6 mV. build/signoff/dsm/spec/table.md of a run lists them.

### 2.2 Offset and trim

The trim search runs at tt on 40 mismatch samples (trim, tt, extracted). The
DC offset bench gives the offset as the input that nulls it, the negative of
what the bitstream reads at zero input. Each step up of the code lowers that
figure, and so raises the bitstream's mean at zero input, by about 1.16 mV
of input. That is the mean of (untrimmed - trimmed) / (16 - code) over the
35 samples whose code is not 16 (trim, tt, clean-clone CI run of commit
19d3afb). Single samples give 0.11 to 2.14 mV, since the run prints the
trimmed offset as a magnitude. The table below gives the trim rows, which are
magnitudes and a sigma and so do not depend on the sign.

| row | limit | figure |
|---|---|---|
| offset_trimmed: worst of 40 samples (mV) | at most 1.5 | 0.572 |
| offset_untrimmed: sigma of 40 samples (mV) | reported | 1.931 |
| offset_supply_drift: 1.8 V to 1.62 and 1.98 V, largest of 40 samples (mV) | reported | 0.235 |
| offset_temp_drift: 27 C to 0 and 85 C, largest of 40 samples (mV) | reported | 0.277 |

### 2.3 Runs outside CI

Each block's shortest bench was run at five crossing corners (make crossings),
int1_ac again on the layout with the input pair's bodies on vdd, and int2_ac,
summer_tran and quant again on the drawn blocks. int1_ac was also run at the
twelve crossings of both supply ends and both temperature ends with each
process (make int1-corners), where ota1's gain is at least 69.1 dB (ff,
1.98 V, 85 C) and its margin at least 83.1 deg. The input switches' sine
record and the 0.9 V DC runs of the whole modulator were made once (make
records), the 0.9 V DC runs with every signal-path block drawn. No row was
missed at a crossing. doc/crossings.rst gives the figures, with the x1 and x2
peaks of the 0.9 V DC run at ss_hot (1.62 V, 85 C, 0.50 and 0.74 V) against
the op-amps' measured output ranges at that corner (0.986 and 0.989 V). The
model's long records (SNDR against level at tt and ss_hot, idle tones over
small DC inputs, the -1 dBFS spectrum) are in doc/model_records.rst, made by
python/model_records.py (make model-records) from the parameter files that
the model bench wrote in the CI run of commit 19d3afb. The model clips each
op-amp's output at its measured range, so at -1 dBFS x2 peaks at 0.84 V
against a range of 1.31 V at tt (82.8 dB), and only 0 dBFS overloads the
loop. doc/datasheet.rst is the datasheet, with plots drawn by
python/plot_datasheet.py from that run's folder.

### 2.4 Simulation time

CI holds two budgets: at most 30 minutes of wall time on 8 cores and at most
150 CPU-minutes in all. The clean-clone CI run of commit 19d3afb (`bash
.ci/run` with an empty HOME, nothing else running) took 1144 s (19.1 minutes)
of wall time and 105.8 CPU-minutes (6262 s user and 86 s system, from
/usr/bin/time). The four drawn blocks' configurations run beside the
modulator's, whose rows took 13.5 minutes and its three faults 5.1 minutes.
The clean-clone CI run of commit 223d2aa, which changed only documents and a
comment, passed the same way in 1801 s (30.0 minutes) and 151.5 CPU-minutes,
at the edge of both budgets, with every long run 1.2 to 2.1 times slower
(mod_dc at tt 7.5 minutes). The machine itself had slowed: one trim sample
without mismatch (signoff sim, nothing else running) took 54.8 s of CPU
after that run against 44.8 s before it.

The levers were `.options klu` in every transient deck without .noise, a
20 ns step cap in mod_dc and agreement (15 % less CPU than the 10 ns cap,
with the same mean, reference charge and x1 steps), and a breakpoint every 1 ns
after each clk fall, without which the extracted quantizer's latch fell back
in some steps (doc/failures.rst). mod_startup runs at trtol 7 for its 10 mV
window. The table below gives the longest runs, one ngspice thread each.

| run | CPU (signoff sim, nine single-thread runs on the 8 cores) | wall in the CI run |
|---|---|---|
| mod_dc, 288 cycles, tt | 4.5 min (267 s) | 3.5 min |
| mod_dc, 288 cycles, ff_cold | | 13.3 min |
| mod_startup, 96 cycles, tt / ff_cold | 2.4 / 4.4 min | 2.1 / 3.9 min |
| agreement, 264 cycles at tt with its model run | | 5.1 min |
| model bench, tt / ss_hot | | 5.3 / 5.5 min |
| trim, one sample | | 39 to 51 s |

The CPU column was measured with /usr/bin/time while the model records and
two other benches shared the cores, which slows each thread. In the CI run
mod_dc at tt took 3.5 minutes of wall time as one thread, which bounds its
CPU time there under the 4 minutes that the plan sets for a 288-cycle run.
Before these levers it took 5.9 minutes with dsm_int1 alone
drawn, and mod_dc at ff_cold 21 minutes.

### 2.5 Model and logic

The real-number model (model/dsm_model.sv, run in Icarus) takes its
parameters from the block benches at the same corner, run inside the model
bench: op-amp gain, feedback factor, loop bandwidth and .noise densities,
each integrator's step (slew and settling), each op-amp's output range (the
differential output at which its gain in the integrator falls to half, from
int1_range and int2_range), the loop's capacitances for kT/C, the
quantizer's offset with three sigma of a five-seed mismatch run, and the
summer's gain. The noise of the clocked circuit is an estimate from .noise,
since ngspice has no periodic noise analysis. doc/datasheet.rst gives the
model's equations and parameters. The rows of the model and the logic are
these.

| row | bench | netlist | limit | figure |
|---|---|---|---|---|
| sndr_slow: SNDR, -6 dBFS 1 kHz, ss_hot (dB) | model | model | at least 80 | 87.68 |
| sndr_typ: the same at tt, stretch (dB) | model | model | at least 86 | 87.95 |
| model_agreement: x1 RMS, model against dsm_top at tt (%) | agreement | model and extracted | at most 10 | 1.89 |
| logic_bench: failures | logic_bench | RTL and model | 0 | 0 |
| logic_reset: unknown outputs after reset | logic_reset | RTL | 0 | 0 |
| logic_route: routing violations | logic_flow | sky130hd | 0 | 0 |
| logic_setup: worst setup slack, slow and fast, 5% derate (ns) | logic_flow | sky130hd | at least 0 | 240.27 |
| logic_hold: worst hold slack, slow and fast, 5% derate (ns) | logic_flow | sky130hd | at least 0 | 0.239 |

Three faults are planted by the faults check: tests/faults/tgl_pmos_gate.patch
(input TG's PMOS gate on the wrong phase, caught by input_tg_ron),
tests/faults/summer_x1_unit.patch (one summer x1 unit a side instead of two,
in the schematic and in the drawn summer, caught by model_agreement at
21.0 % against its 10 % limit) and tests/faults/valid_early.patch (valid
one cycle early, caught by logic_bench). Two layout faults are caught by LVS:
tests/faults/layout_ci1_swap.patch in signoff/dsm_int1.toml and
tests/faults/quant_regen_gate.patch (one regeneration transistor's gate on
the wrong output) in signoff/dsm_quant.toml.

## 3 Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and the
Icarus co-simulation library, xschem, Magic, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts at $FLOW_HOME, Python 3 with venv
and a Python with KLayout's module ($PYTHON_EXE, else python3), and `signoff`,
the sign-off command of this machine. Only a run whose last line is SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list.

    make run        # mod_dc at tt on the drawn blocks, about 4 minutes, draws build/run/mod_dc_tt.png
    make test       # tests of the measurement and trim code (pytest)
    make layout     # every drawn block from layout/*.tcl into build/layout/, with its picture
    make logic      # reset test, testbench around the model and OpenROAD flow of dsm_ctrl, about 1 minute
    make crossings  # block benches at the crossing corners, outside CI
    make records    # the input switches' sine and the 0.9 V DC runs, outside CI
    make model-records  # model SNDR sweep, idle tones and spectra at tt and ss_hot, outside CI

`make netlist` writes build/xschem/*.spice from the schematics with the kit's
xschemrc, and `make rtl` compiles the logic for d_cosim. `make run` prints the
rows whatever they show and fails only where the simulation gave no figures.
CI runs `.ci/run`, which builds everything, runs `make test`, runs `signoff
run` on each configuration at the top of signoff/ (the drawn blocks' beside
the modulator's), prints signoff/pending, its wall time and its CPU time.
signoff/records/records.toml adds the crossing corners and the records to the
modulator's configuration and is not run by CI.

The picture below (doc/mod_dc_tt.png) was drawn by python/plot_run.py, the
plot of `make run`, from the mod_dc run at tt of the clean-clone CI run of
commit 19d3afb (the four drawn blocks extracted). Its bitstream mean error is
0.170 %.

![x1, x2 and dout of mod_dc at tt](doc/mod_dc_tt.png)

## 4 Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | compositions dsm_int1, dsm_int2, dsm_top |
| layout/ | Magic Tcl scripts of the drawn blocks, their drawing primitives (draw.tcl) and the picture script |
| benches/ | ngspice decks (the range decks int1_range and int2_range feed the model) and the logic's testbenches |
| rtl/ | dsm_ctrl.sv |
| model/ | real-number model of the loop |
| flow/ | OpenROAD flow settings, constraints and timing script of dsm_ctrl |
| python/ | measurement code, trim procedure, post-processing of the benches, logic scripts |
| tests/ | pytest tests, and planted faults in faults/ |
| signoff/ | configurations, the locked limits, the pending list, and records/ for runs outside CI |
| doc/ | design review, failure notes, crossings and records, plots |
