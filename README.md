# redbiquad

redbiquad is a self-calibrating switched-capacitor low-pass filter for the ECG front end of a wearable patch chip
on SKY130. It is a second-order Butterworth biquad with a 250 Hz corner at a 32.768 kHz clock. At power-up a
successive-approximation search trims the input offset of both op-amps through a 6-bit current DAC in each first
stage, and then the filter runs on a few microwatts with its comparator and logic idle. A level input, sleep,
selects a 40 Hz corner for sleep monitoring: the phases run at clk/6, five units join each integrating capacitor,
the bias halves, and both op-amps are trimmed again at the new bias.

```
 vin --> Cin --+                 +-- C3 --+
               v                 ^        v
          [ op-amp A ]---- v1 ---+   [ op-amp B ]---- vout --> next stage
           ^ CintA ^ CQ                 ^ CintB
           +- Cfb <-------------------------------- vout
 trim_a --> DAC A       trim_b --> DAC B       (inside each op-amp)
 v1, vout --> mux --> latch --> cmp --> rb_cal (SAR) --> trim, fb, cm, run
 clk, sleep --> rb_cal --> fclk (clk or clk/6) --> rb_phases --> ph1, ph2, ph1d, ph2d, clr --> switches
                  +--> mode --> Cint banks (105 or 110 units), rb_bias (10 or 5 nA a unit)
 iref 100 nA --> rb_bias --> vbn --> both op-amps and DACs
```

## Results

Every figure below comes from one run of CI on a clean clone of this revision's circuits, benches and logic
(commit 0e56b72, 1797 s on 8 cores): `signoff run signoff/rb_opamp.toml` and `signoff run signoff/redbiquad.toml` both gave SIGNOFF PASS.
The op-amps are simulated from their extracted layout (capacitance only, folded into kit devices with m and mult),
and every other block from its schematic with junction areas and estimated wire loads. The corners are the
specification's: tt is typical at 1.8 V and 27 C, ss_cold slow at 1.62 V and 0 C with high resistors and
capacitors, and ff_hot fast at 1.98 V and 70 C with low ones. The datasheet (doc/datasheet.md, written by `make
datasheet` from that run) has every row with the source of each figure, and the plots of the step and frequency
responses.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| offset_a, offset_b, residual offsets (mV) | at most 0.6 | 0.134 | 0.013 | 0.119 | transistors |
| offset_a_mismatch, offset_b_mismatch, worst of 8 samples at tt (mV) | at most 0.6 | 0.162, 0.098 | | | transistors |
| calibration_time (periods) | at most 256 | 220.25 | 220.25 | 220.25 | transistors |
| power (uW) | at most 4, tt only | 3.41 | | | transistors |
| dc_gain (dB) | -0.25 to 0.25 | -0.006 | -0.006 | -0.003 | transistors |
| function_tt and function, step error (% of the step) | at most 3 | 1.41 | 1.42 | 1.43 | transistors |
| opamp_gain, worst of three loops (dB) | at least 66 | 83.5 | 82.3 | 83.8 | extracted |
| opamp_pm, worst of three loops (deg) | at least 55 | 60.7 | 63.2 | 58.9 | extracted |
| corner_freq (Hz) | 240 to 260 | 250.74 | 250.73 | 250.74 | model |
| model_agreement (% of the step) | at most 1 | 0.095 | 0.049 | 0.209 | model and transistors |
| attenuation_1k, stretch (dB) | at least 22 | 24.44 | 24.44 | 24.44 | model |
| output_noise, stretch (uV) | at most 25 | 102.9 | 97.9 | 113.4 | estimate |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | RTL |
| flow_setup_slow, flow_setup_fast (ns) | at least 0 | 97.2, 99.0 | | | routed logic |
| flow_hold_slow, flow_hold_fast (ns) | at least 0 | 0.44, 0.21 | | | routed logic |
| flow_route (violations) | 0 | 0 | | | routed logic |
| dac_dnl (LSB) | at most 0.5 | 0.042 | 0.033 | 0.052 | schematic |
| phases_nonoverlap (ns) | at least 10 | 32.1 | 41.1 | 26.8 | schematic |
| phases_hot_low_supply, at 1.62 V and 70 C (ns) | at least 10 | 36.3 | 42.7 | 31.6 | schematic |
| switch_ron (kOhm) | at most 100 | 14.4 | 61.5 | 8.9 | schematic |
| trim_residual, op-amp A after its search alone (mV) | at most 0.6 | 0.134 | 0.013 | 0.119 | transistors |
| trim_residual_mismatch, worst of 8 samples at tt (mV) | at most 0.6 | 0.162 | | | transistors |
| reset_pm_a, reset_pm_b, unity-gain reset of calibration (deg) | at least 55 | 68.3 | 70.0 | 66.6 | extracted |
| latch_decision, 1 mV input (ns) | at most 100 | 9.0 | 12.8 | 7.5 | schematic |
| run_excursion, first 100 periods after calibration (mV) | at most 5 | 0.67 | 0.16 | 0.88 | transistors |
| corner_freq_sleep, sleep mode (Hz) | 38.4 to 41.6 | 39.89 | 39.89 | 39.89 | model |
| function_sleep, against 40 Hz at clk/6 (% of the step) | at most 3 | 1.17 | 1.16 | 1.20 | transistors |
| dc_gain_sleep (dB) | -0.25 to 0.25 | -0.006 | -0.008 | -0.002 | transistors |
| offset_a_sleep, offset_b_sleep, at sleep bias (mV) | at most 0.6 | 0.134 | 0.014 | 0.109 | transistors |
| offset_a_wake, offset_b_wake, after the return (mV) | at most 0.6 | 0.134 | 0.013 | 0.119 | transistors |
| recalibration_time_sleep, recalibration_time_wake (periods) | at most 256 | 232.4, 220.4 | 232.4, 220.4 | 232.4, 220.4 | transistors |
| power_sleep (uW) | at most 2, tt only | 1.79 | | | transistors |
| trim_residual_sleep_mismatch, worst of 8 samples at tt (mV) | at most 0.6 | 0.173 | | | transistors |
| opamp_gain_sleep (dB) | at least 66 | 83.2 | 82.2 | 83.6 | extracted |
| opamp_pm_sleep (deg) | at least 55 | 60.2 | 62.0 | 59.3 | extracted |
| reset_pm_a_sleep, reset_pm_b_sleep (deg) | at least 55 | 69.4 | 70.9 | 68.3 | extracted |

The limits are the specification's, except the last twenty rows, which are the project's own (the sleep mode's rows take the specification's limits for the same figures). Every row is met
except the stretch row output_noise, which gates nothing and which the noise estimate misses by four times: the
op-amps' flicker noise and their sampled wideband noise reach the output with the integrators' offset gains (3.4
and 1.4), on top of 35 uV of kT/C (design notes, section Noise). Four attempts on schematic copies are recorded
in the design failures. The fourth, which rescales the capacitor array, enlarges the input pair 25 times and runs
at Cc of 8 pF, reads 24.3 uV at tt and 27.1 uV at ff_hot, but its op-amp has no phase margin in the unity-gain
reset that calibration uses and its model misses the model row, so it is not in the design (noise trial record).
Those runs show the row out of reach within this architecture, and signoff/pending lists it with its figure. The
four planted faults (a slip in rb_phases, CQ of 7 units drawn as 5, latch_clk a period early, and a crossed wire in the
drawn core) are each caught.

The drawn core itself passes DRC (the kit's KLayout deck and Magic's full rules) and LVS. Op-amp A is the worst of
opamp_ac's three loops (A integrating, B integrating, B holding while the next stage samples), with B holding
within 0.05 deg of it, because A's load in phase 2 carries CQ and C3. Before trim
the offsets are -0.63 mV (A) and -0.76 mV (B) at tt, and the search ends on code 29 for both. The op-amp's
unity-gain frequency into its switched load is 176 kHz at tt (92 kHz in sleep mode), and one trim step is 0.30 mV at tt, 0.26 mV at
ss_cold and 0.36 mV at ff_hot. Over the 8 mismatch samples the codes run from 21 to 44. The logic's own power at
tt, with only its clock running after calibration, is about 0.13 uW from the flow's routed block, which brings the
whole IP to 3.54 uW, and to 1.92 uW in sleep mode.

Two longer runs outside CI back these figures. Over 100 mismatch samples at tt (`make mismatch`) the worst residual
of op-amp A after its search is 0.183 mV, the offset before trim is -0.62 mV mean and 1.25 mV sigma, and the codes
run from 18 to 39, none at either end of the range. At twelve crossings of the ranges (`make crossings`) every row
is met in both modes, with a lowest phase margin of 57.9 deg at ss, 1.62 V, 0 C with low passives (64.4 deg in the
unity-gain reset) and step errors of 1.41% to 1.45% in the 250 Hz mode and 1.15% to 1.20% in sleep mode. Both records are in doc/records/, with the numerics record of the filter deck.

![Step response at tt](doc/step_tt.png)

The plot is written by `make sim` (tt, 1.8 V, 27 C, op-amps extracted, step error 1.41%) and copied here. Most of
the step error is the loop's own departure from the bilinear Butterworth: with ideal capacitors and op-amps it is already 1.42% of the
step (design notes, section Filter).

## Op-amp sizing

The op-amp is a two-stage Miller OTA with an NMOS input pair, a PMOS mirror load and a res_high_po nulling
resistor, sized by the classic two-stage procedure carried into weak inversion, where gm = Id/(n UT). The slew rate
sets the tail (I5 = SR Cc = 0.1 V/us x 1 pF = 100 nA), the gain-bandwidth sets gm1 (2 pi 215 kHz x 1 pF = 1.35 uS,
which 50 nA per side gives at gm/Id = 26/V), gm6 is ten times gm1 (13.3 uS, which takes 755 nA because the kit's
pfet reaches only 17.5/V of gm/Id), and the input common-mode bounds at ss, 1.62 V, 0 C set W/L = 5 for the mirror
and 4 for the tail. `make sizing` prints that procedure next to the operating point that ngspice gives for each
device. At tt it reads gm1 = 1.30 uS against 1.33 uS by hand, gm6/gm1 = 10.2 with M6 at 755 nA and 17.5/V, and a
DC gain of 85.3 dB from the small-signal parameters. Carrying the procedure into weak inversion, with the n that
each device type really shows, is what sets this design apart: the op-amp takes 882 nA with its DAC and still keeps
63 deg of phase margin at ff_hot on the schematic and 59 deg on its extracted layout, in both modes.

## Layout

The drawn core is one op-amp with its trim DAC, 122.5 um by 154.8 um, with the input pair in common centroid and
each bit of the DAC point-symmetric about the centre of one unit array. `make layout` draws it in Magic from the
kit's device generators (layout/rb_opamp.tcl and layout/rb_trimdac.tcl), runs LVS and extraction through
`signoff extract`, and folds the extracted netlist into kit devices with m and mult for the filter benches. The
design notes describe the arrangement, the extraction and the crossings record.

![The drawn core, op-amp above and trim DAC below](doc/rb_opamp_layout.png)

## Use

Two commands cover the design:

```
make sim CORNER=tt VDD=1.8 TEMP=27     # whole filter in ngspice with the logic co-simulated
make test                              # pytest, then signoff run on signoff/rb_opamp.toml and signoff/redbiquad.toml
```

`make sim` prints the trim codes, the offsets before and after trim, and the step response as a table, and writes
a plot to build/sim/. CORNER is tt, ss, ff, sf or fs, RC is typical, high or low (by default high at ss, low at
ff and typical otherwise, as the sign-off corners pair them), VDD 1.62 to 1.98 V and TEMP 0 to 70 C, so `make sim
CORNER=ss VDD=1.62 TEMP=0` is the sign-off corner ss_cold. The op-amps are the folded extraction of the drawn core,
as in sign-off, unless SCHEMATIC=1 is given, and STRICT=1 runs the strict numerical reference (xtrtol 7).
`make sizing` takes the same CORNER, RC, VDD and TEMP and reads the op-amp's schematic. `make model` takes them too
and runs sign-off's model bench at that corner (the op-amp's block runs, the real-number model, and the filter at
preset trim codes against it, about 2.5 minutes), prints its figures and plots the model's frequency response to
build/model/. `make build` builds the co-simulation library of the calibration logic (build/rb_cal_cosim.so) with
ngspice's vlnggen and Verilator, and the layout (`make layout`). `make layout-png` redraws the layout plot, and
`make datasheet` writes doc/datasheet.md with its step and frequency-response plots from the last `signoff run`
and the records. The sleep mode has a bench of its own, which runs the filter through both mode changes (`signoff
sim signoff/redbiquad.toml sleep --corner tt`, about 9 minutes), and the op-amp benches and the trim bench take
the parameter sleep (`--at sleep=1`).

Two longer runs write records to doc/records/. `make crossings` runs each block's shortest bench and the filter at
the crossings of the specification's ranges (about 35 minutes on 8 cores), and `make mismatch` runs the trim bench
over 100 mismatch samples at tt (about 9 minutes on 8 cores). The numerics record compares the filter deck with
its strict reference.

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen and KLayout, the sky130A kit
under PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib (and the klayout module for `make layout-png`),
and the sign-off command `signoff`. `signoff run` judges every row of the specification at the typical, slow-cold
and fast-hot corners, with a fixed-seed mismatch run for the offsets, and the drawn core's DRC, LVS and extraction.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items, signoff/pending, which CI prints.

The logic's flow (`python3 scripts/flow.py`, bench `flow`) needs OpenROAD-flow-scripts under FLOW_HOME, with its
OpenROAD, Yosys (read_slang built in) and KLayout, and make. It runs in build/flow/orfs, or under signoff in the
bench's run folder.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and rb_biquad above them |
| layout/ | the Magic scripts that draw the core |
| benches/ | ngspice testbenches (rig.inc holds the sources, the filter, its next stage and the logic), and the crossings configuration |
| rtl/ | rb_cal, the calibration search, and its d_cosim wrapper |
| flow/ | the OpenROAD flow's configuration and constraints of rb_cal, and the post-route timing session |
| scripts/ | the step-error and worst-op-amp measurements, the real-number model and its bench, the noise estimate, `make sim`, `make sizing`, the folding of the extraction, the logic's bench and flow, the layout plot, the record writers and the datasheet |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| tests/ | pytest tests, their input cases, the planted faults and the logic's cycle testbench |
| doc/ | design notes, the design review's cases, design failures, the step plot from `make sim`, the layout plot and the trim code histogram |
| doc/records/ | the records of the longer runs (numerics, crossings and mismatch) and of the noise trial, with its patches |
