# redbiquad

redbiquad is a self-calibrating switched-capacitor low-pass filter for the ECG front end of a wearable patch chip
on SKY130. It is a second-order Butterworth biquad with a 250 Hz corner at a 32.768 kHz clock. At power-up a
successive-approximation search trims the input offset of both op-amps through a 6-bit current DAC in each first
stage, and then the filter runs on a few microwatts with its comparator and logic idle.

```
 vin --> Cin --+                 +-- C3 --+
               v                 ^        v
          [ op-amp A ]---- v1 ---+   [ op-amp B ]---- vout --> next stage
           ^ CintA ^ CQ                 ^ CintB
           +- Cfb <-------------------------------- vout
 trim_a --> DAC A       trim_b --> DAC B       (inside each op-amp)
 v1, vout --> mux --> latch --> cmp --> rb_cal (SAR) --> trim, fb, cm, run
 clk --> rb_phases --> ph1, ph2, ph1d, ph2d, clr --> switches
 iref 100 nA --> rb_bias --> vbn --> both op-amps and DACs
```

The op-amp is a two-stage Miller OTA with an NMOS input pair, a PMOS mirror load and a res_high_po nulling
resistor, sized by the classic two-stage procedure carried into weak inversion, where gm = Id/(n UT). The slew rate
sets the tail (I5 = SR Cc = 0.1 V/us x 1 pF = 100 nA), the gain-bandwidth sets gm1 (2 pi 215 kHz x 1 pF = 1.35 uS,
which 50 nA per side gives at gm/Id = 26/V), gm6 is ten times gm1 (13.3 uS, which takes 755 nA because the kit's
pfet reaches only 17.5/V of gm/Id), and the input common-mode bounds at ss, 1.62 V, 0 C set W/L = 5 for the mirror
and 4 for the tail. `make sizing` prints that procedure next to the operating point that ngspice gives for each
device.

## Results

Figures from the schematic (transistors, with junction areas and estimated wire loads; no layout is drawn yet).
The limits are the specification's.

RESULTS_TABLE

## Use

Two commands cover the design:

```
make sim CORNER=tt VDD=1.8 TEMP=27     # whole filter in ngspice with the logic co-simulated
make test                              # pytest, then signoff run signoff/redbiquad.toml
```

`make sim` prints the trim codes, the offsets before and after trim, and the step response as a table, and writes
a plot to build/sim/. CORNER is tt, ss, ff, sf or fs, VDD 1.62 to 1.98 V and TEMP 0 to 70 C. `make sizing` takes the
same three variables. `make build` builds the co-simulation library of the calibration logic
(build/rb_cal_cosim.so) with ngspice's vlnggen and Verilator.

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, the sky130A kit under PDK_ROOT, Python 3 with
numpy, scipy, pytest and matplotlib, and the sign-off command `signoff`. `signoff run` judges every row of the
specification at the typical, slow-cold and fast-hot corners, with a fixed-seed mismatch run for the offsets. Its
last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of open items, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and rb_biquad above them |
| benches/ | ngspice testbenches (rig.inc holds the sources, the filter, its next stage and the logic) |
| rtl/ | rb_cal, the calibration search, and its d_cosim wrapper |
| scripts/ | the step-error measurement, `make sim` and `make sizing` |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests and the logic's cycle testbench |
| doc/ | design notes, the design review's cases, design failures |
