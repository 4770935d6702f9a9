# DSM2: audio delta-sigma modulator on SKY130

DSM2 is the audio front end of a voice sensor chip: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator on SKY130. It
converts a 2 Vpp differential input to a bitstream at 2.048 MHz for a 4 kHz
band (OSR 256), for a decimator on the same chip. The loop is the
low-distortion feedforward form, with the input fed forward to a passive
capacitive summer at the quantizer, so the first integrator carries only
shaped quantization error. A 5-bit current DAC on the first op-amp's loads
trims the input offset in 1 mV steps, set in production by a
successive-approximation search against a DC offset bench.

## 1 Block diagram

```
 inp/inn ──┬─────────────────────────────────────────────────┐ u
           v                                                 v
 refp ──>┌──────────┐ x1 ┌──────────┐ x2               ┌──────────┐ sump/sumn ┌──────────┐ bit ┌──────────┐
 refn ──>│ dsm_int1 │─┬─>│ dsm_int2 │─────────────────>│dsm_summer│──────────>│ dsm_quant│─┬──>│ dsm_ctrl │──> dout, valid
         │  k = 0.3 │ │  │  k = 0.7 │                  │  1:2:1   │           │ StrongARM│ │   └──────────┘
         └────^─────┘ └──────────────── x1 ───────────>└──────────┘           └──────────┘ │        │ rst
              │ bit, bitb (reference DAC)                                                  │        v integrators
              └────────────────────────────────────────────────────────────────────────────┘
 dsm_clkgen: clk -> p1 p1d p2 p2d, complements, qclk   dsm_bias: ibias -> nb pb ntrim vcm v1cm   dsm_trim: trim[4:0]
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
the bottom plates step. The quantizer is clocked by qclk, the clock input
buffer's inverted copy of clk, so it decides at the clk fall, while p1d still
holds the summer.

The first integrator dsm_int1 is drawn in Magic Tcl (layout/dsm_int1.tcl)
with the kit's device generators: a common-centroid Cs1/Ci1 array of 26
units in a ring of dummies, an ABBA input pair in two rows inside a guard ring
tied to its tail, interdigitated loads and the second stage mirrored about the
cell's axis. Every bench that holds dsm_int1 simulates its extracted layout
(capacitance only).

![dsm_int1 layout](doc/dsm_int1_layout.png)

## 2 Results

The tables below give the figures of the CI runs of `signoff run` on a clean
clone of commits e16d4a5 and 3a21a92, which gave the same figures
(configurations dsm, kind models, and dsm_int1, kind analog). A limit is
the specification's; rows marked "project" are the project's own block
budgets. The netlist column says what was simulated: "extracted" is the drawn
dsm_int1 with every other block on its schematic, "schematic" is schematic
netlists only. Every row and corner not met, and every part not built yet,
stands in signoff/pending with its reason.

### 2.1 Modulator and op-amps

The rows of the modulator and both op-amps at the four corners are these.

| row | bench | netlist | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| function_typ, dc_mean: mean error (%) | mod_dc | extracted | at most 1 | 0.170 | 0.218 | 0.194 | 0.170 |
| power (mW) | mod_dc | extracted | at most 1.5, tt | 0.500 | | | |
| startup: cycles to settle | mod_startup | extracted | at most 32 | 16 | 19 | 20 | 18 |
| vg_min: lowest virtual ground (V), project | mod_dc | extracted | at least -0.2 | 0.120 | 0.239 | 0.205 | 0.034 |
| ota1_gain (dB) | int1_ac | extracted | at least 60 | 69.7 | 70.2 | 71.1 | 66.8 |
| ota1_pm (deg) | int1_ac | extracted | at least 55 | 88.7 | 94.1 | 96.7 | 84.1 |
| ota1_cm_pm (deg) | int1_ac | extracted | at least 45 | 86.2 | 87.3 | 84.8 | 85.5 |
| ota1_tail (V), project | int1_ac | extracted | at least 0.3 | 0.888 | 0.628 | 0.487 | 1.197 |
| ota1_pair (V), project | int1_ac | extracted | at least 0.2 | 0.369 | 0.452 | 0.549 | 0.253 |
| ota2_gain (dB) | int2_ac | schematic | at least 60 | 77.8 | 75.9 | 78.5 | 78.4 |
| ota2_pm (deg) | int2_ac | schematic | at least 55 | 86.6 | 91.8 | 88.0 | 82.0 |
| ota2_cm_pm (deg) | int2_ac | schematic | at least 45 | 107.2 | 108.1 | 106.4 | 106.7 |

ota1_pm_extracted, the one row of signoff/dsm_int1.toml, reads the same
int1_ac figure on the extracted layout and is met at every corner with zero
DRC errors and an LVS match (SIGNOFF PASS). The op-amp's input noise over
94 Hz to 4 kHz, an estimate from .noise in the integrating phase (ngspice has
no periodic noise analysis), is 3.80, 3.90, 3.74 and 3.62 uV rms at tt,
ss_hot, ss_cold and ff_cold (int1_ac, extracted).

The project's other block rows (CM loop signs and first-stage margins, input
TG on-resistance, clock timing, quantizer offset and decision time, bias
levels, trim LSB, summer weights) are met at every corner, and the mismatch
rows (20 fixed-seed samples at tt) give a quantizer offset sigma of 2.58 mV
and first-stage CM errors from -8.1 to +14.1 mV. build/signoff/dsm/spec/table.md
of a run lists them.

### 2.2 Offset and trim

The trim search runs at tt on 40 mismatch samples (trim, tt, extracted). One
code moves the offset that the DC offset bench reads by about -1 mV. The
table below gives its rows.

| row | limit | figure |
|---|---|---|
| offset_trimmed: worst of 40 samples (mV) | at most 1.5 | 0.596 |
| offset_untrimmed: sigma of 40 samples (mV) | reported | 1.905 |
| offset_supply_drift: 1.8 V to 1.62 and 1.98 V, worst (mV) | reported | 0.182 |
| offset_temp_drift: 27 C to 0 and 85 C, worst (mV) | reported | 0.225 |

### 2.3 Runs outside CI

Each block's shortest bench was run at five crossing corners (make crossings),
and the input switches' sine record and 0.9 V DC runs of the whole modulator
were made once (make records). No row was missed at a crossing.
doc/crossings.rst gives the figures. The model's long records (SNDR against
level at tt and ss_hot, idle tones over small DC inputs, the -1 dBFS spectrum)
are in doc/model_records.rst, made by python/model_records.py (make
model-records) with the parameter files of the model bench in the CI run of commit
e16d4a5. doc/datasheet.rst is the datasheet, with plots drawn by
python/plot_datasheet.py from that run's folder.

### 2.4 Simulation time

The table below gives the CPU time of the longest runs, one ngspice thread
each, measured on this machine during development (signoff sim, other runs
sharing the cores). The extracted figures are from the layout before the CMFB
control track was moved between the outputs, which changed only coupling
capacitance.

| run | schematic | extracted dsm_int1 |
|---|---|---|
| mod_dc, 288 cycles, tt | 3.4 min | 5.9 min |
| mod_dc, 288 cycles, ff_cold | | 21 min |
| mod_startup, 96 cycles, tt / ff_cold | | 2.0 / 5.0 min |
| trim, one sample | 36 s | 53 s |
| model bench, tt or ss_hot | | 4.2 min |
| agreement, 264 cycles at tt with its model run | | 5.7 min |
| logic_flow | | 1.2 min |

The model bench, agreement and logic_flow times are the wall times of their
single-thread runs in the clean-clone CI run of commit e16d4a5, read from the
run folders. The
target of 4 minutes for mod_dc at tt is met on schematic netlists and missed
on the extracted layout; it stands in signoff/pending. The clean-clone CI run
of commit 3a21a92 took 24 minutes 20 seconds (1460 s) on 8 cores with nothing
else running, of which 18 minutes were the rows (mod_dc at ff_cold, 21 minutes
alone in the earlier run of commit e16d4a5, is the longest job) and 5.5 minutes
the faults, which run after them. The run of commit e16d4a5 took 1661 s, with
the model records sharing the cores for part of it, and gave the same figures.

### 2.5 Model and logic

The real-number model (model/dsm_model.sv, run in Icarus) takes its
parameters from the block benches at the same corner, run inside the model
bench: op-amp gain, feedback factor, loop bandwidth and .noise densities,
each integrator's step (slew and settling), the loop's capacitances for kT/C,
the quantizer's offset with three sigma of a five-seed mismatch run, and the
summer's gain. The noise of the clocked circuit is an estimate from .noise,
since ngspice has no periodic noise analysis. doc/datasheet.rst gives the
model's equations and parameters. The rows of the model and the logic are
these.

| row | bench | netlist | limit | figure |
|---|---|---|---|---|
| sndr_slow: SNDR, -6 dBFS 1 kHz, ss_hot (dB) | model | model | at least 80 | 87.99 |
| sndr_typ: the same at tt, stretch (dB) | model | model | at least 86 | 87.85 |
| model_agreement: x1 RMS, model against dsm_top at tt (%) | agreement | model and extracted | at most 10 | 2.95 |
| logic_bench: failures | logic_bench | RTL and model | 0 | 0 |
| logic_reset: unknown outputs after reset | logic_reset | RTL | 0 | 0 |
| logic_route: routing violations | logic_flow | sky130hd | 0 | 0 |
| logic_setup: worst setup slack, slow and fast, 5% derate (ns) | logic_flow | sky130hd | at least 0 | 240.27 |
| logic_hold: worst hold slack, slow and fast, 5% derate (ns) | logic_flow | sky130hd | at least 0 | 0.239 |

Three faults are planted by the faults check: tests/faults/tgl_pmos_gate.patch
(input TG's PMOS gate on the wrong phase, caught by input_tg_ron),
tests/faults/summer_x1_unit.patch (one summer x1 unit a side instead of two,
caught by model_agreement) and tests/faults/valid_early.patch (valid one
cycle early, caught by logic_bench). signoff/dsm_int1.toml plants the layout
fault tests/faults/layout_ci1_swap.patch, caught by LVS.

## 3 Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and the
Icarus co-simulation library, xschem, Magic, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts at $FLOW_HOME, Python 3 with venv
and a Python with KLayout's module ($PYTHON_EXE, else python3), and `signoff`,
the sign-off command of this machine. Only a run whose last line is SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list.

    make run        # mod_dc at tt on the extracted dsm_int1, about 6 minutes, draws build/run/mod_dc_tt.png
    make test       # tests of the measurement and trim code (pytest)
    make layout     # dsm_int1 from layout/dsm_int1.tcl into build/layout/, with its picture
    make logic      # reset test, testbench around the model and OpenROAD flow of dsm_ctrl, about 1 minute
    make crossings  # block benches at the crossing corners, outside CI
    make records    # the input switches' sine and the 0.9 V DC runs, outside CI
    make model-records  # model SNDR sweep, idle tones and spectra at tt and ss_hot, outside CI

`make netlist` writes build/xschem/*.spice from the schematics with the kit's
xschemrc, and `make rtl` compiles the logic for d_cosim. `make run` prints the
rows whatever they show and fails only where the simulation gave no figures.
CI runs `.ci/run`, which builds everything, runs `make test`, runs `signoff
run` on each configuration at the top of signoff/ and prints signoff/pending.
signoff/records/records.toml adds the crossing corners and the records to the
modulator's configuration and is not run by CI.

The picture below (doc/mod_dc_tt.png) was drawn by `make run` on a fresh clone
(mod_dc, tt, extracted dsm_int1, the layout before the CMFB control track
moved). The bitstream mean error is 0.170%, as in the CI run.

![x1, x2 and dout of mod_dc at tt](doc/mod_dc_tt.png)

## 4 Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | compositions dsm_int1, dsm_int2, dsm_top |
| layout/ | Magic Tcl script of dsm_int1 and its picture script |
| benches/ | ngspice decks and the logic's testbenches |
| rtl/ | dsm_ctrl.sv |
| model/ | real-number model of the loop |
| flow/ | OpenROAD flow settings, constraints and timing script of dsm_ctrl |
| python/ | measurement code, trim procedure, post-processing of the benches, logic scripts |
| tests/ | pytest tests, and planted faults in faults/ |
| signoff/ | configurations, the locked limits, the pending list, and records/ for runs outside CI |
| doc/ | design review, failure notes, crossings and records, plots |
