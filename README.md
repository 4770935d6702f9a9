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
 dsm_clkgen: clk -> p1 p1d p2 p2d and complements   dsm_bias: ibias -> nb pb ntrim vcm v1cm   dsm_trim: trim[4:0]
```

The loop is, in volts differential for cycle n:

    vq[n]   = u[n] + 2 x1[n] + x2[n]
    y[n]    = sign(vq[n])
    x1[n+1] = x1[n] + 0.3 (u[n] - y[n])
    x2[n+1] = x2[n] + 0.7 x1[n]

The leaf cells (ota1, ota2, the switches, dsm_summer, dsm_quant, dsm_clkgen,
dsm_bias, dsm_trim) are xschem schematics in xschem/. They are typed out by
xschem/gen_sch.py from the hand-written device lists in xschem/src/, which carry
the reason for each size. The compositions dsm_int1, dsm_int2 and dsm_top are
hand-written SPICE in spice/. The control logic rtl/dsm_ctrl.sv runs in
Icarus through ngspice's d_cosim in the whole-modulator benches.

## 2 Results

The table below gives the rows measured so far, all on schematic netlists
with junction areas and estimated wire loads, from the CI run of `signoff run
signoff/dsm.toml` on a clean clone (configuration dsm, kind models, verdict
SIGNOFF OPEN). A limit is the
specification's; rows marked "project" are the project's own block budgets.
Every row and corner not met, and every part not built yet, stands in
signoff/pending with its reason.

| row | bench | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_typ, dc_mean: mean error (%) | mod_dc | at most 1 | 0.073 | 0.073 | 0.121 | 0.315 |
| power (mW) | mod_dc | at most 1.5, tt | 0.493 | | | |
| startup: cycles to settle | mod_startup | at most 32 | 11 | 19 | 20 | 18 |
| ota1_gain (dB) | int1_ac | at least 60 | 79.8 | 78.9 | 81.0 | 79.4 |
| ota1_pm (deg) | int1_ac | at least 55 | 91.1 | 95.4 | 98.0 | 86.1 |
| ota1_cm_pm (deg) | int1_ac | at least 45 | 85.2 | 86.5 | 84.1 | 84.2 |
| ota2_gain (dB) | int2_ac | at least 60 | 77.8 | 75.9 | 78.5 | 78.4 |
| ota2_pm (deg) | int2_ac | at least 55 | 86.6 | 91.8 | 88.0 | 82.0 |
| ota2_cm_pm (deg) | int2_ac | at least 45 | 107.2 | 108.1 | 106.4 | 106.7 |
| vg_min: lowest virtual ground (V), project | mod_dc | at least -0.2 | -0.350 | -0.222 | -0.254 | -0.446 |

The project's other block rows (tails, CM loop signs and margins, input TG
on-resistance, clock timing, quantizer offset and decision time, bias levels,
trim LSB, summer weights) are met at every corner; build/signoff/dsm/spec/table.md
of a run lists them.

### 2.1 Offset and trim

The trim search runs at tt on 40 mismatch samples (trim, tt). One code moves
the offset that the DC offset bench reads by about -1 mV. The table below
gives its rows.

| row | limit | figure |
|---|---|---|
| offset_trimmed: worst of 40 samples (mV) | at most 1.5 | 0.535 |
| offset_untrimmed: sigma of 40 samples (mV) | reported | 0.696 |
| offset_supply_drift: 1.8 V to 1.62 and 1.98 V, worst (mV) | reported | 0.038 |
| offset_temp_drift: 27 C to 0 and 85 C, worst (mV) | reported | 0.147 |

### 2.2 Not measured yet

The model (sndr_slow, sndr_typ), its agreement with the transistors, the
logic's self-checking bench, reset test and flow, the layout of dsm_int1 and
the four planted faults are not built yet and stand in signoff/pending.

## 3 Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and the
Icarus co-simulation library, xschem, Icarus Verilog, Python 3 with venv, and
`signoff`, the sign-off command of this machine. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the pending list.

    make run     # simulates the modulator at tt (mod_dc) and writes build/run/mod_dc_tt.png
    make test    # tests of the measurement and trim code (pytest)

`make netlist` writes build/xschem/*.spice from the schematics with the kit's
xschemrc, and `make rtl` compiles the logic for d_cosim. CI runs `.ci/run`,
which builds everything, runs `make test`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending.

The picture below (doc/mod_dc_tt.png) was drawn by python/plot_run.py, the
plotter behind `make run`, from the mod_dc run at tt of the CI run above
(schematic netlists). At the p1 falls x1 peaks near 0.33 V against the ideal
loop's 0.30 V, and the bitstream mean error is 0.073%.

![x1, x2 and dout of mod_dc at tt](doc/mod_dc_tt.png)

## 4 Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, their device lists (src/) and the generator |
| spice/ | compositions dsm_int1, dsm_int2, dsm_top |
| benches/ | ngspice decks |
| rtl/ | dsm_ctrl.sv |
| python/ | measurement code, trim procedure, post-processing of the benches |
| tests/ | pytest tests, cases/, fixtures/, faults/ |
| signoff/ | dsm.toml, the locked limits and the pending list |
| doc/ | design review, failure notes, plots |
