# Noise trial: the low-noise revision on a schematic copy

This is the fourth attempt at the stretch row output_noise (at most 25 uV rms from 0.5 to 250 Hz). The low-noise
revision rescales the capacitor array with the same H(z), enlarges the op-amp's input pair and mirror 25 times,
filters the bias line, and runs with Cc of 8 pF while calibrating at 1 pF. It was run on a copy of the schematic
at 658758d and is not in the design. Every figure below comes from the schematic (`--schematic`, the op-amps from
their edited schematic) or from the project's model, as each table says.

## Variants

Each variant is a patch of circuits/ against 658758d, kept in noise-attempts/.

| Variant | rb_caps | rb_opamp | rb_bias | Cc | Patch |
|---|---|---|---|---|---|
| Base | 6.92 um unit (100 fF), Cin = Cfb = C3 = 5, CQ = 7, CintA = CintB = 105 | M1/M2 W=14 L=3.5, M3/M4 W=10 L=2 | res_high_po l=48 (49 kOhm) | 1 pF | none |
| V8 | 9.79 um unit (about 200 fF), Cin = Cfb = 15, CQ = 7, CintA = 105, C3 = 5, CintB = 315, cw_* at 1% (2 fF a unit) | M1/M2 W=70 L=17.5, M3/M4 W=50 L=10, ad/as/pd/ps recomputed | res_high_po l=980 (about 1 MOhm), 10 pF cap_mim_m3_1 from vbn to vss | 8 pF, 8 cells of 22.2 um with m = mult = 8 | V8.patch |
| V1 | as V8 | as V8 | as V8 | 1 pF, one cell | V1.patch |
| V4 | as V8 | as Base | as V8 | 4 pF, 4 cells with m = mult = 4 | V4.patch |

The rescaled array measures 91.3 pF at tt (noise bench, sum of its six banks), and its offset gains are
(Cin + Cfb + CQ)/Cfb = 2.47 and CQ/Cfb = 0.47.

Every run was made from the root of a clone of the project at 658758d after `make build`, with the variant
applied by `git apply doc/records/noise-attempts/VN.patch` and removed again by `git checkout -- circuits/` before the
next one. Each run has its own folder under a scratch folder, $RUNS below, and each ngspice run used one thread.

## Noise bench

```
signoff sim signoff/redbiquad.toml noise --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3 --out $RUNS/noise_VARIANT
```

The estimate reads vout at the end of phase 2. Terms in uV rms over 0.5 to 250 Hz, schematic.

| Variant | Corner | opamp_a | opamp_b | sampled_a | sampled_b | ktc | noise_uv | sampled_rms_a | sampled_rms_b | sampled_rms_b_hold |
|---|---|---|---|---|---|---|---|---|---|---|
| Base | tt | 54.6 | 24.2 | 71.5 | 42.8 | 35.4 | 108.4 | 179.3 | 218.4 | 197.7 |
| Base | ss_cold | 52.2 | 23.1 | 69.4 | 42.3 | 31.6 | 104.2 | 173.9 | 216.2 | 194.7 |
| Base | ff_hot | 58.3 | 25.9 | 79.5 | 46.9 | 40.7 | 119.3 | 199.4 | 239.0 | 218.1 |
| V8 | tt | 12.1 | 3.9 | 15.5 | 8.3 | 11.0 | 24.3 | 54.0 | 76.5 | 70.5 |
| V8 | ss_cold | 11.3 | 3.6 | 15.0 | 7.8 | 9.8 | 22.9 | 52.5 | 72.5 | 66.7 |
| V8 | ff_hot | 13.5 | 4.4 | 17.2 | 9.2 | 12.6 | 27.1 | 59.9 | 83.8 | 78.4 |
| V4 | tt | 39.4 | 10.7 | 24.9 | 12.3 | 11.0 | 50.6 | 87.0 | 120.1 | 102.5 |
| V4 | ss_cold | 37.7 | 10.3 | 28.1 | 12.7 | 9.8 | 50.7 | 98.2 | 123.3 | 106.3 |
| V4 | ff_hot | 42.0 | 11.5 | 26.3 | 13.2 | 12.6 | 54.1 | 92.0 | 128.9 | 110.4 |

The column names drop the bench's prefix noise_ and suffix _uv. Row output_noise reads missed on every variant:
V8 meets 25 uV at tt and ss_cold and misses it at ff_hot (27.1 uV).

## opamp_ac

```
signoff sim signoff/redbiquad.toml opamp_ac --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3 --out $RUNS/opamp_ac_VARIANT
```

Loop gain at unity feedback into each switched load, trim code 100000, schematic. A is op-amp A in phase 2, B
op-amp B in phase 1 and B hold op-amp B in phase 2. The DC gain of the three loops agrees to 0.01 dB, so one
column gives it. cgate is the input capacitance read at each op-amp's pin at its bare unity-gain frequency.

| Variant | Corner | Gain (dB) | PM A (deg) | PM B (deg) | PM B hold (deg) | UGF A (kHz) | UGF B (kHz) | UGF B hold (kHz) | cgate A, B, B hold (fF) |
|---|---|---|---|---|---|---|---|---|---|
| Base | tt | 84.6 | 66.8 | 73.6 | 67.3 | 193.9 | 198.3 | 194.3 | 131, 131, 131 |
| Base | ss_cold | 82.9 | 69.0 | 75.5 | 69.5 | 183.8 | 188.7 | 184.0 | 134, 134, 134 |
| Base | ff_hot | 85.0 | 65.2 | 72.0 | 65.7 | 197.8 | 202.3 | 198.1 | 127, 127, 127 |
| V8 | tt | 82.1 | 64.2 | 66.4 | 64.5 | 24.3 | 24.3 | 24.3 | 3072, 3072, 3072 |
| V8 | ss_cold | 81.1 | 66.5 | 68.8 | 67.0 | 23.1 | 23.2 | 23.1 | 3162, 3162, 3162 |
| V8 | ff_hot | 82.3 | 62.0 | 64.0 | 62.2 | 24.8 | 24.9 | 24.8 | 2984, 2984, 2984 |
| V1 | tt | 82.1 | -3.4 | 3.7 | -2.7 | 123.9 | 137.8 | 126.1 | 3067, 3066, 3066 |
| V1 | ss_cold | 81.1 | 1.6 | 7.5 | 2.3 | 114.9 | 129.9 | 117.9 | 3147, 3144, 3146 |
| V1 | ff_hot | 82.3 | -7.4 | -1.1 | -7.0 | 128.8 | 143.0 | 130.2 | 2980, 2979, 2980 |
| V4 | tt | 84.6 | 79.2 | 85.4 | 81.5 | 50.3 | 51.1 | 50.7 | 131, 131, 131 |
| V4 | ss_cold | 82.9 | 80.7 | 86.8 | 83.0 | 47.6 | 48.6 | 48.0 | 135, 135, 135 |
| V4 | ff_hot | 85.0 | 78.0 | 84.0 | 80.2 | 51.5 | 52.2 | 51.8 | 128, 128, 128 |

Supply current is 882, 875 and 889 nA an op-amp (tt, ss_cold, ff_hot) on every variant. On V1 signoff exited
with 1 because row opamp_pm (at least 55 deg) is missed at all three corners. Every run completed and every loop
crossed 0 dB. The V4 rows were run later than the others, from a clone at 658758d with V4.patch applied, and took
6 s with `-j 3`.

## Unity-gain reset

The deck is benches/opamp_reset.sp, which was written for this trial and has since become bench opamp_reset of
signoff/redbiquad.toml with rows of its own. Each op-amp stands as in the reset
period of its own test: fb closed, cm open, the rounding unit off and trial code 100000. The phases are stopped,
so every phase switch is open and the clear switches hold both plates of each sampling capacitor at vcm. The
integrating capacitor of its integrator sits between the output and the summing node, shorted by the closed fb
switch. The latch mux passes the output under test to the latch, whose clock is low, and for B the 1 pF next
stage hangs on vout behind its open sampling switch (its dump switch is open too). The other op-amp sits in unity
gain during the test, so its nodes are taken at vcm. The wire loads are those of rb_biquad.

As in opamp_ac the loop is broken at the op-amp's inverting pin, which a 1 F capacitor drives with the test
signal while a 1e12 H inductor closes the loop at DC. The summing node is a copy, reached from the output only
through the fb switch and the integrating capacitor. The op-amp's own input capacitance is read at its pin at the
unity-gain frequency of the bare loop and put on the copy, and the loop gain is then -v(copy)/v(inn), the signal
that reaches the copy through the fb switch.

For the trial the deck ran through `signoff sim` on a configuration of its own, $RUNS/reset.toml, which is
signoff/redbiquad.toml of 658758d with this entry added at its end:

```
[[bench]]
name = "opamp_reset"
deck = "benches/opamp_reset.sp"
```

```
signoff sim $RUNS/reset.toml opamp_reset --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3 --out $RUNS/reset_VARIANT
```

Schematic:

| Variant | Corner | reset_gain_a_db | reset_pm_a_deg | reset_ugf_a_khz | reset_gain_b_db | reset_pm_b_deg | reset_ugf_b_khz | reset_cgate_a_ff, _b_ff |
|---|---|---|---|---|---|---|---|---|
| Base | tt | 84.6 | 76.1 | 198.7 | 84.6 | 76.1 | 198.7 | 130, 130 |
| Base | ss_cold | 82.9 | 77.8 | 188.4 | 82.9 | 77.9 | 188.4 | 134, 134 |
| Base | ff_hot | 85.0 | 74.4 | 202.8 | 85.0 | 74.5 | 202.8 | 127, 127 |
| V8 | tt | 82.1 | 66.8 | 24.3 | 82.1 | 66.5 | 24.3 | 3070, 3070 |
| V8 | ss_cold | 81.1 | 68.1 | 23.1 | 81.1 | 68.5 | 22.9 | 3160, 3160 |
| V8 | ff_hot | 82.3 | 64.6 | 24.8 | 82.3 | 64.2 | 24.8 | 2982, 2982 |
| V1 | tt | 82.1 | 6.5 | 139.9 | 82.1 | 6.0 | 137.8 | 3067, 3067 |
| V1 | ss_cold | 81.1 | 11.9 | 124.1 | 81.1 | 11.4 | 128.3 | 3145, 3145 |
| V1 | ff_hot | 82.3 | 1.8 | 146.9 | 82.3 | 0.7 | 144.3 | 2981, 2981 |
| V4 | tt | 84.6 | 87.3 | 51.0 | 84.6 | 86.7 | 51.0 | 131, 131 |
| V4 | ss_cold | 82.9 | 88.6 | 48.4 | 82.9 | 88.1 | 48.4 | 134, 134 |
| V4 | ff_hot | 85.0 | 86.0 | 52.1 | 85.0 | 85.3 | 52.1 | 127, 127 |

Every operating point converged and every loop crossed 0 dB. For V1 at ff_hot the deck was run again by hand with
the two loop gains written out: each crosses 0 dB once and stays below it above the
crossing. For V4 the deck was benches/opamp_reset.sp as committed in 4c9bcb4, copied into the clone at 658758d,
with the same configuration. The reset was not run as its own transient, so nothing here shows how the V1 reset
settles or rings; V4's reset did run inside the filter bench below, where calibration converged.

## Model bench

```
signoff sim signoff/redbiquad.toml model --corner tt --schematic --samples 0 --out $RUNS/model_VARIANT
```

On V4 the bench ran in 145 s. On V8 it failed after 10 s, in the step run of benches/model_settle.sp, before the
filter run:

```
model bench: the step at 150.0 us never settles within 0.1%
```

The settling time is a check that the model does not use. In that run the first small step (at 110 us) settled
to 0.1% in 28.5 us, and the second, at 150 us, was still outside 0.1% when the run ended 40 us later. So that V8
still has figures, the bench was run once more outside signoff, with everything the same except that its
settling-time measure returns NaN. The header and the netlist were those that signoff had given the failed run:

```
D=$RUNS/model_V8_nosettle
cp $RUNS/model_V8/spec/model/tt/{header,cells}.spice $D/
SIGNOFF_HEADER=$D/header.spice SIGNOFF_NETLIST=$D/cells.spice SIGNOFF_DIR=$D python3 $RUNS/model_without_settle.py
```

```python
"""The project's model bench, unchanged except that settle_time (a check the model does not use) is not measured."""
import sys
sys.path.insert(0, "scripts")
import model_bench

model_bench.settling_time = lambda *args, **kwargs: float("nan")
sys.exit(model_bench.main([]))
```

It ran in 143 s. The Base column is an extra run of the same signoff command on the clean copy, for comparison.

| Figure, tt | Base (schematic) | V4 (schematic) | V8 (schematic, settling not measured) |
|---|---|---|---|
| f3db_hz, model | 250.74 | 250.77 | 251.25 |
| atten_1k_db, model | 24.4 | 24.5 | 24.8 |
| step_error_pct, model against transistors (limit 1) | 0.09 | 0.13 | 1.28 |
| gain_a_db, gain_b_db | 84.6, 84.6 | 84.6, 84.6 | 82.1, 82.1 |
| gb_a_khz, gb_b_khz | 193.9, 198.3 | 50.3, 51.1 | 24.3, 24.4 |
| summing_node_a_units, _b_units | 1.35, 1.35 (100 fF unit) | 0.69, 0.69 (200 fF unit) | 15.51, 15.51 (200 fF unit) |
| slew_rise, slew_fall (V/us) | 0.094, 0.113 | 0.024, 0.033 | 0.010, 0.016 |
| settle_time_us | 5.0 | 22.7 | not measured |
| offset_a_signed_mv, _b (code 29) | 0.153, 0.153 | 0.153, 0.153 | 0.081, 0.081 |
| Transistor run against the ideal Butterworth, step error (%) | 1.50 | 1.49 | 1.93 |
| Transistor run against the ideal Butterworth, DC gain (dB) | 0.0 | 0.0 | 0.0 |

The DC gains in the last row read 0.011, 0.003 and -0.021 dB (Base, V4, V8). On the rescaled array the slewing integrator of
model_settle has CintB = 3 CintA, so its 400 mV step asks for 1.2 V at the output. On V4 the output had fallen to
0.03 V at the end of the falling window, and on V8 it was still slewing (0.44 V), so the slew rates on the
rescaled array come from steps that rail or do not finish.

The transistor step error is the filter bench's post script, unchanged, run on the model bench's transistor
waveform. The waveform and the log that holds t_step were copied under the names that the script reads:

```
D=$RUNS/step_V8
cp $RUNS/model_V8_nosettle/model_filter_wave.txt $D/filter_wave.txt
cp $RUNS/model_V8_nosettle/model_filter.log $D/run.log
python3 scripts/step_error.py $D --table $D/step_table.txt
```

The same for V4 and Base from $RUNS/model_V4/spec/model/tt and $RUNS/model_base/spec/model/tt.
The script samples vin at the end of phase 1 and vout at the end of phase 2, refers both to the mean of the 16
samples before the step, and compares with scipy's bilinear 2nd-order Butterworth at 250 Hz and 32.768 kHz, one
period of latency, over 200 periods. The model bench's transistor run starts from the zero state at preset trim
code 29, where the filter bench calibrates first (1.41% at tt on the drawn core, design notes, section
Calibration).

## Filter bench on V4 at tt

The whole filter with V4 (today's op-amp with Cc of 4 pF, the rescaled array and the filtered bias line):
power-up calibration, then the 200 mV step, as the filter bench runs it. Base is the same command on the clean
clone at 658758d. Both ran from the schematic at the same time, one core each, in 6 min 27 s (V4) and 5 min 35 s
(Base).

```
signoff sim signoff/redbiquad.toml filter --corner tt --schematic --samples 0 --out $RUNS/filter_VARIANT
```

| Row (limit) | Base (schematic) | V4 (schematic) |
|---|---|---|
| function_tt (at most 3%) | 1.432 | 1.424 |
| dc_gain (within 0.25 dB) | -0.004 | -0.007 |
| offset_a, offset_b (at most 0.6 mV) | 0.144, 0.144 | 0.139, 0.140 |
| calibration_time (at most 256 periods) | 220.25 | 220.25 |
| power (at most 4 uW) | 3.411 | 3.411 |
| run_excursion (at most 5 mV) | 0.80 | 0.45 |
| final codes A, B | 30, 30 | 30, 30 |

V4 meets every filter row at tt, and with it the model row (0.13%, model bench above) and the op-amp rows at the
three corners (opamp_ac and the reset deck above). Its noise estimate, 50.6 uV at tt and 54.1 uV at ff_hot, is
still twice the 25 uV of output_noise. The filter bench did not run on V4 at ss_cold or ff_hot, nor with mismatch
samples, and the input range of the rescaled array (v1 swings about 2.1 times vin near the corner) was not
simulated.

## The model alone against the Butterworth

The project's model (scripts/model.py) with the rescaled array in units, both op-amps alike with single-pole
settling, infinite slew rate, no offset and the V8 DC gain of 82.1 dB, driven with a 200 mV step after 16 samples
at zero, and compared by step_error.step_figures, which is the comparison of scripts/step_error.py. The summing
node was taken at 30 units of the 200 fF cell (6 pF) and at 15.5 units, which is what the V8 model bench read
(3.06 pF of gate and 5 fF of wire). "Time constants" is the half period less 100 ns over the closed-loop time
constant 1/(2 pi beta GB) of each integrating phase.

```
python3 $RUNS/model_gb_sweep.py
```

```python
"""Step error of the model alone against the bilinear 250 Hz Butterworth, over the op-amps' gain-bandwidth."""
import math
import sys

import numpy as np

sys.path.insert(0, "scripts")
import model
import step_error

# rescaled array in unit cells, the V8 op-amps' DC gain at tt, single-pole settling and infinite slew
CAPS = {"cin": 15, "cfb": 15, "c3": 5, "cq": 7, "cint_a": 105, "cint_b": 315}
GAIN = 10 ** (82.1 / 20)
STEP_V = 0.2
GB_KHZ = [10, 15, 20, 22, 24.3, 26, 28, 30, 35, 40, 50, 75, 100, 150, 200, math.inf]
PARASITIC_UNITS = [30.0, 15.5]
FLOOR_PCT = 1.42


def inputs():
    count = step_error.BEFORE + step_error.AFTER + step_error.LATENCY
    return np.r_[np.zeros(step_error.BEFORE), np.full(count - step_error.BEFORE, STEP_V)]


def step_error_pct(gb_hz, parasitic, gain=GAIN):
    amp = model.OpAmp(gain=gain, gb_hz=gb_hz, parasitic=parasitic)
    samples = inputs()
    return step_error.step_figures(samples, model.step_response(samples, CAPS, amp, amp))[0]


def time_constants(gb_hz, parasitic):
    """Closed-loop time constants in one phase, for A and for B integrating."""
    beta_a = (CAPS["cint_a"] + CAPS["cq"]) / (CAPS["cint_a"] + CAPS["cq"] + CAPS["cin"] + CAPS["cfb"] + parasitic)
    beta_b = CAPS["cint_b"] / (CAPS["cint_b"] + CAPS["c3"] + parasitic)
    return tuple(model.PHASE_S * 2 * math.pi * beta * gb_hz for beta in (beta_a, beta_b))


def main():
    print("gb_khz " + " ".join(f"err_pct_cp{p:g} tau_a_cp{p:g} tau_b_cp{p:g}" for p in PARASITIC_UNITS))
    for gb in GB_KHZ:
        row = [f"{gb:g}"]
        for parasitic in PARASITIC_UNITS:
            taus = time_constants(gb * 1e3, parasitic) if math.isfinite(gb) else (math.inf, math.inf)
            row += [f"{step_error_pct(gb * 1e3, parasitic):.3f}", f"{taus[0]:.2f}", f"{taus[1]:.2f}"]
        print(" ".join(row))
    print(f"ideal loop (infinite gain and GB, no parasitic): {step_error_pct(math.inf, 0.0, gain=math.inf):.3f}")

    # where the error leaves the floor, on a 100 Hz grid below 60 kHz
    grid = np.arange(10e3, 60e3 + 1, 100.0)
    for parasitic in PARASITIC_UNITS:
        errors = np.array([step_error_pct(gb, parasitic) for gb in grid])
        above = grid[errors > FLOOR_PCT]
        best = np.argmin(errors)
        print(f"Cp {parasitic:g} units: above {FLOOR_PCT}% up to {above.max() / 1e3:.1f} kHz, "
              f"lowest {errors[best]:.3f}% at {grid[best] / 1e3:.1f} kHz")


if __name__ == "__main__":
    main()
```

Model only:

| GB (kHz) | Step error, 30 units (%) | Time constants A, B | Step error, 15.5 units (%) | Time constants A, B |
|---|---|---|---|---|
| 10 | 3.41 | 0.62, 0.86 | 3.35 | 0.68, 0.89 |
| 15 | 2.33 | 0.93, 1.29 | 2.28 | 1.02, 1.34 |
| 20 | 1.80 | 1.24, 1.71 | 1.75 | 1.35, 1.79 |
| 22 | 1.66 | 1.36, 1.89 | 1.61 | 1.49, 1.97 |
| 24.3 | 1.53 | 1.51, 2.08 | 1.48 | 1.65, 2.17 |
| 26 | 1.45 | 1.61, 2.23 | 1.40 | 1.76, 2.33 |
| 28 | 1.37 | 1.74, 2.40 | 1.32 | 1.90, 2.50 |
| 30 | 1.30 | 1.86, 2.57 | 1.25 | 2.03, 2.68 |
| 35 | 1.17 | 2.17, 3.00 | 1.13 | 2.37, 3.13 |
| 40 | 1.08 | 2.48, 3.43 | 1.13 | 2.71, 3.58 |
| 50 | 1.23 | 3.10, 4.29 | 1.27 | 3.39, 4.47 |
| 75 | 1.38 | 4.65, 6.43 | 1.39 | 5.08, 6.71 |
| 100 | 1.41 | 6.20, 8.57 | 1.41 | 6.77, 8.94 |
| 150 | 1.41 | 9.30, 12.86 | 1.41 | 10.16, 13.41 |
| 200 | 1.41 | 12.40, 17.14 | 1.41 | 13.55, 17.89 |
| infinite | 1.41 | | 1.41 | |

The ideal loop (infinite gain and GB, no parasitic) reads 1.42%. On a 100 Hz grid from 10 to 60 kHz the model's
step error is above 1.42% up to 26.6 kHz with 30 units and up to 25.5 kHz with 15.5 units, and it is lowest,
1.08%, at 39.9 and 37.5 kHz. The error is not monotonic in GB: between about 27 and 100 kHz the incomplete
settling takes the response closer to the Butterworth than full settling does. At the V8 gain-bandwidth (24.3
kHz) the model reads 1.53% and 1.48%, while the V8 transistor run reads 1.93% and the model bench, which also
carries the measured slew rates, differs from it by 1.28%.

## Not run

- The noise bench on V1, and the model bench on V1 and at ss_cold and ff_hot, were not part of the trial.
- The filter bench (calibration, offsets, power, function) ran on V4 at tt only. It did not run on V8 or V1, so no
  calibration at Cc = 1 pF or 8 pF was simulated in transient.
- The noise bench reads vout at the end of phase 2 only. No estimate for a read at the end of phase 1 was made.
- No mismatch samples (`--samples 0`), no layout and no extraction: the op-amps are their schematics throughout.
- The model bench on V8 as signoff runs it gave no figures (error above). The V8 figures of that section come from
  the run with the settling time left out.
