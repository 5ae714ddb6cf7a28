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

The datasheet (doc/datasheet.md) gives every row of both sign-off configurations at each corner, with the source
of each figure, the revision whose sign-off run made them, and the plots of the step and frequency responses.
`make datasheet` writes it from the last `make signoff` run and the records in doc/records/. On the revision that
it names, `signoff run signoff/rb_opamp.toml` and `signoff run signoff/redbiquad.toml` both end in SIGNOFF PASS.
The op-amps are simulated from their extracted layout (capacitance only, folded into kit devices with m and
mult), and every other block from its schematic with junction areas and estimated wire loads. The corners are the
specification's: tt is typical at 1.8 V and 27 C, ss_cold slow at 1.62 V and 0 C with high resistors and
capacitors, and ff_hot fast at 1.98 V and 70 C with low ones. The rows of the specification keep its limits. The
project adds rows of its own for the blocks' benches, the unity-gain reset and the 40 Hz sleep mode, which the
specification leaves to a later release. The reset's rows and the sleep mode's take the specification's limits
for the same figures, except power in sleep mode, which the project holds to 2 uW at tt.

Every row is met except the stretch row output_noise, which gates nothing and which the noise estimate misses by
about four times: the op-amps' flicker noise and their sampled wideband noise reach the output with the
integrators' offset gains, on top of the array's kT/C (design notes, section Noise). Four attempts on schematic
copies are recorded in the design failures and in the noise trial record. The fourth rescales the capacitor
array, enlarges the input pair 25 times and runs at Cc of 8 pF. It comes near the row at tt and misses it at
ff_hot, its op-amp has no phase margin in the unity-gain reset that calibration uses, and its model misses the
model row, so it is not in the design. Those runs show the row out of reach within this architecture, and
signoff/pending lists it with its figure. The four planted faults (a slip in rb_phases, CQ of 7 units drawn as
5, latch_clk a period early, and a crossed wire in the drawn core) are each caught.

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules) and LVS. Op-amp A is the worst of
opamp_ac's three loops (A integrating, B integrating, B holding while the next stage samples), because A's load in
phase 2 carries CQ and C3. Two longer runs outside CI back the sign-off figures: the mismatch record (the trim
bench over 100 samples at tt) and the crossings record (every block's shortest bench and the filter at twelve
crossings of the specification's ranges). Both are in doc/records/ with the numerics record of the filter deck.

![Step response at tt](doc/step_tt.png)

The plot is written by `make sim` at tt (1.8 V, 27 C, op-amps extracted) and copied here, with the step error of
that run in its title. The upper panel has the transistor samples with the ideal Butterworth drawn over them, and
the lower one the transistors minus the Butterworth. Most of the step error is the loop's own departure from the
bilinear Butterworth, which ideal capacitors and op-amps show too (design notes, section Filter).

## Modes

| | 250 Hz mode | Sleep mode |
|---|---|---|
| sleep (input) | low | high |
| mode (output, beside done) | low | high |
| switching clock fclk, and the input's sampling rate | clk, 32.768 kHz | clk/6, 5.461 kHz |
| corner of the Butterworth | 250 Hz | 40 Hz |
| CintA, CintB in feedback | 105 units each | 110 units each |
| bias unit of rb_bias | 10 nA | 5 nA |
| unity-gain reset periods a bit of the search | 1 | 2 |

sleep is synchronised to clk, and either of its edges is taken as a reset release: done falls, mode follows the
new level, both op-amps are trimmed again at the new bias, and the filter restarts from zero state when done rises
again. vout is not a filter output until then, and it needs about 100 fclk periods after that before a step
response is valid. The front end ahead of the filter must respect the sampling rate of the mode in use. The
datasheet gives the timing of each mode change in clk periods and in ms, and the power in each mode with the
logic's share.

## Op-amp sizing

The op-amp is a two-stage Miller OTA with an NMOS input pair, a PMOS mirror load and a res_high_po nulling
resistor, sized by the classic two-stage procedure carried into weak inversion, where gm = Id/(n UT). The slew rate
sets the tail current, the gain-bandwidth sets the target for gm1 and with it the pair's W/L, gm6 is ten times
gm1, and the input common-mode bounds at ss, 1.62 V, 0 C set W/L of the mirror and the tail. `make sizing` prints
that procedure with each hand figure beside the operating point that ngspice gives for each device, and the design
notes list the sizes that came of it. The kit's pfet is the surprise: its n is about 2.2, so the second stage needs
half as much current again as the nfet's n would ask. Carrying the procedure into weak inversion, with the n that
each device type really shows, is what sets this design apart: the op-amp keeps the phase margin of rows opamp_pm
and opamp_pm_sleep at every corner on its extracted layout, on less than 1 uA with its DAC.

## Layout

The drawn core is one op-amp with its trim DAC, with the input pair in common centroid and
each bit of the DAC point-symmetric about the centre of one unit array. `make layout` draws it in Magic from the
kit's device generators (layout/rb_opamp.tcl and layout/rb_trimdac.tcl), runs LVS and extraction through
`signoff extract`, prints netgen's verdict (for example `LVS of rb_opamp: netgen says 'Circuits match
uniquely.'`), and folds the extracted netlist into kit devices with m and mult for the filter benches. A mismatch
stops `signoff extract` before that line. The design notes describe the arrangement, the extraction and the
crossings record.

![The drawn core, op-amp above and trim DAC below](doc/rb_opamp_layout.png)

## Use

Two commands cover the design:

```
make sim CORNER=tt VDD=1.8 TEMP=27     # whole filter in ngspice with the logic co-simulated
make test                              # pytest, then signoff run on signoff/rb_opamp.toml and signoff/redbiquad.toml
```

`make test` is what CI runs. pytest takes about a minute on one core, and signoff takes every core of the machine:
the whole of CI (.ci/run, with its installs, `make build` and `make test`) took 20 minutes (1204 s) on 8 cores in
its run of commit afa6744. `make signoff` runs the two sign-off configurations alone and records the revision that
it ran in build/signoff/revision.

`make sim` prints the trim codes, the offsets before and after trim, and the step response as a table, and writes
a plot to build/sim/. CORNER is tt, ss, ff, sf or fs, RC is typical, high or low (by default high at ss, low at
ff and typical otherwise, as the sign-off corners pair them), VDD 1.62 to 1.98 V and TEMP 0 to 70 C, so `make sim
CORNER=ss VDD=1.62 TEMP=0` is the sign-off corner ss_cold. The op-amps are the folded extraction of the drawn core,
as in sign-off, unless SCHEMATIC=1 is given, and STRICT=1 runs the strict numerical reference (xtrtol 7).
`make sizing` takes the same CORNER, RC, VDD and TEMP and reads the op-amp's schematic. `make model` takes them too
and runs sign-off's model bench at that corner (the op-amp's block runs, the real-number model, and the filter at
preset trim codes against it, about 3.5 minutes). It prints its figures under a heading that names the corner,
where step_error_pct is the model against the transistors in % of the step (row model_agreement), not the filter's
step error, and it plots the model's frequency response with 250 Hz, 1 kHz and -3 dB marked to build/model/.
`make build` builds the co-simulation library of the calibration logic (build/rb_cal_cosim.so) with ngspice's
vlnggen and Verilator, and the layout (`make layout`). Both first check that PDK_ROOT holds the sky130A kit's
Magic files, and stop with a message that names PDK_ROOT and the missing file if it does not. `make layout-png` redraws the layout plot, and
`make datasheet` writes doc/datasheet.md with its step and frequency-response plots from the last `make signoff`
and the records. The sleep mode has a bench of its own, which runs the filter through both mode changes: `make sim
SLEEP=1` runs it at the given corner (7.5 minutes at tt on one thread), prints the recalibration time and the offsets of
each change, the power in sleep mode and the step against the 40 Hz Butterworth, and plots the step. `make model
SLEEP=1` runs the model bench's sleep corner alone and plots the 40 Hz response. Under signoff the op-amp benches
and the trim bench take the parameter sleep (`--at sleep=1`).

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
| scripts/ | the step-error and worst-op-amp measurements, the real-number model and its bench, the noise estimate, `make sim`, `make sizing`, the folding of the extraction and the LVS verdict of `make layout`, the logic's bench and flow, the layout plot, the record writers and the datasheet |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| tests/ | pytest tests, their input cases, the planted faults and the logic's cycle testbench |
| doc/ | design notes, the design review's cases, design failures, the step plot from `make sim`, the layout plot and the trim code histogram |
| doc/records/ | the records of the longer runs (numerics, crossings and mismatch) and of the noise trial, with its patches |
