# Numerics of the filter deck

The filter deck runs with device bypass off and Gear integration at xtrtol 18 (the CI numerics). The strict
reference is the same deck at xtrtol 7. Each run below is one ngspice thread, with the three other filter runs
and up to three other simulations on the machine at the same time, and the op-amps are the folded extraction of the drawn core.

| Corner | Command |
|---|---|
| tt, 1.8 V, 27 C | `make sim` and `make sim STRICT=1` |
| fs, 1.62 V, 0 C, RC typical | `make sim CORNER=fs VDD=1.62 TEMP=0` and the same with `STRICT=1` |

| Corner | Step error, CI (%) | Step error, strict (%) | DC gain, CI (dB) | DC gain, strict (dB) | Run time, CI (s) | Run time, strict (s) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.411 | 1.410 | -0.0063 | -0.0062 | 318 | 505 |
| fs, 1.62 V, 0 C | 1.409 | 1.408 | -0.0066 | -0.0061 | 287 | 551 |

These runs are of revision 658758d, on which the next stage samples vout in phase 2. Both numerics give the same
trim codes (29 for A and B at both corners), the same offsets before and after trim to the printed 1 uV, and the
same calibration time (220.3 periods). Supply power differs by 4 nW at most and the output excursion after run by
0.05 mV at most.

The same comparison with `make sim` on revision 446380d, before the core was drawn and with the next stage
sampling in phase 1, read 1.432% and 1.432% of step error with -0.0048 and -0.0050 dB of DC gain at tt (214 s and 377 s), and
1.413% and 1.413% with -0.0072 and -0.0069 dB at fs, 1.62 V, 0 C (201 s and 420 s).

With device bypass on, the CI numerics of the schematic deck at fs, 1.62 V, 0 C had lost phase 1 in period 505 and
read 2.02% and -0.069 dB.
