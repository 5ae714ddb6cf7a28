# Crossings

Made by `make crossings`, which runs signoff sim of benches/crossings.toml (the sign-off configuration with the corners below) with `--samples 0`, then scripts/crossings_record.py. The op-amps are the folded extraction of the drawn core, every other block its schematic.

| Corner name | Conditions |
|---|---|
| ss_cold_1v98 | ss, 1.98 V, 0 C, RC high |
| ss_hot | ss, 1.62 V, 70 C, RC high |
| ff_hot_1v62 | ff, 1.62 V, 70 C, RC low |
| ff_cold | ff, 1.98 V, 0 C, RC low |
| ff_hot_1v62_high_rc | ff, 1.62 V, 70 C, RC high |
| ff_cold_high_rc | ff, 1.98 V, 0 C, RC high |
| ss_cold_low_rc | ss, 1.62 V, 0 C, RC low |
| ff_hot_high_rc | ff, 1.98 V, 70 C, RC high |
| sf_cold | sf, 1.62 V, 0 C, RC typical |
| fs_cold | fs, 1.62 V, 0 C, RC typical |
| sf_hot | sf, 1.98 V, 70 C, RC typical |
| fs_hot | fs, 1.98 V, 70 C, RC typical |

## Blocks

| Crossing | Gain dB | PM deg | Reset PM A deg | Reset PM B deg | DNL LSB | Step mV | Gap ns | Ron kOhm | Latch ns | Vos0 mV | Vos mV | Code |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, 0 C, RC high | 84.3 | 65.3 | 74.4 | 74.5 | 0.046 | 0.290 | 33.3 | 9.1 | 10.0 | -0.559 | -0.113 | 30 |
| ss, 1.62 V, 70 C, RC high | 82.2 | 65.3 | 74.1 | 74.1 | 0.039 | 0.330 | 42.7 | 40.6 | 13.3 | -0.770 | 0.082 | 29 |
| ff, 1.62 V, 70 C, RC low | 82.1 | 60.8 | 69.6 | 69.6 | 0.039 | 0.331 | 31.6 | 23.2 | 8.7 | -0.790 | 0.084 | 29 |
| ff, 1.98 V, 0 C, RC low | 84.2 | 60.5 | 69.5 | 69.5 | 0.046 | 0.290 | 24.0 | 7.2 | 6.3 | -0.556 | -0.110 | 30 |
| ff, 1.62 V, 70 C, RC high | 82.1 | 65.9 | 74.9 | 75.0 | 0.039 | 0.331 | 37.4 | 23.2 | 8.4 | -0.790 | 0.084 | 29 |
| ff, 1.98 V, 0 C, RC high | 84.2 | 66.0 | 75.3 | 75.3 | 0.046 | 0.290 | 30.5 | 7.2 | 6.0 | -0.556 | -0.110 | 30 |
| ss, 1.62 V, 0 C, RC low | 82.3 | 59.9 | 68.2 | 68.2 | 0.033 | 0.263 | 35.0 | 61.5 | 13.1 | -0.662 | 0.013 | 29 |
| ff, 1.98 V, 70 C, RC high | 83.8 | 66.0 | 75.2 | 75.3 | 0.052 | 0.357 | 34.2 | 8.9 | 7.3 | -0.713 | -0.119 | 30 |
| sf, 1.62 V, 0 C, RC typical | 80.5 | 63.2 | 71.9 | 71.9 | 0.031 | 0.260 | 34.4 | 32.5 | 8.2 | -0.746 | -0.075 | 29 |
| fs, 1.62 V, 0 C, RC typical | 82.9 | 62.9 | 71.4 | 71.4 | 0.035 | 0.267 | 36.9 | 54.2 | 12.4 | -0.628 | 0.055 | 29 |
| sf, 1.98 V, 70 C, RC typical | 83.7 | 63.4 | 72.5 | 72.5 | 0.050 | 0.354 | 28.9 | 9.6 | 7.5 | -0.725 | -0.129 | 30 |
| fs, 1.98 V, 70 C, RC typical | 83.8 | 63.7 | 72.8 | 72.8 | 0.060 | 0.361 | 32.7 | 10.1 | 10.8 | -0.678 | -0.114 | 30 |

Gain and PM are the worst of opamp_ac's three loops into their switched loads, Reset PM the phase margin of each op-amp in the unity-gain reset of its search, DNL and Step the trim DAC's, Gap the smallest phase gap, Ron the switch at vcm, Latch the decision time for 1 mV, and Vos0, Vos and Code the offset of op-amp A before and after its search and the code found (trim bench).

## Filter

| Crossing | Vos A mV | Vos B mV | Cal periods | Power uW | DC gain dB | Step error % | Excursion mV |
|---|---|---|---|---|---|---|---|
| ss, 1.98 V, 0 C, RC high | -0.113 | -0.113 | 220.3 | 3.754 | -0.0041 | 1.432 | 0.80 |
| ss, 1.62 V, 70 C, RC high | 0.082 | 0.082 | 220.3 | 3.052 | -0.0078 | 1.422 | 0.59 |
| ff, 1.62 V, 70 C, RC low | 0.084 | 0.084 | 220.3 | 3.074 | -0.0063 | 1.407 | 0.67 |
| ff, 1.98 V, 0 C, RC low | -0.110 | -0.110 | 220.3 | 3.790 | -0.0052 | 1.433 | 0.87 |
| ff, 1.62 V, 70 C, RC high | 0.084 | 0.084 | 220.3 | 3.075 | -0.0073 | 1.419 | 0.60 |
| ff, 1.98 V, 0 C, RC high | -0.110 | -0.110 | 220.3 | 3.788 | -0.0041 | 1.433 | 0.80 |
| ss, 1.62 V, 0 C, RC low | 0.013 | 0.013 | 220.3 | 3.038 | -0.0062 | 1.409 | 0.26 |
| ff, 1.98 V, 70 C, RC high | -0.119 | -0.119 | 220.3 | 3.821 | -0.0035 | 1.440 | 0.82 |
| sf, 1.62 V, 0 C, RC typical | -0.075 | -0.075 | 220.3 | 3.066 | -0.0057 | 1.417 | 0.28 |
| fs, 1.62 V, 0 C, RC typical | 0.055 | 0.055 | 220.3 | 3.034 | -0.0066 | 1.409 | 0.45 |
| sf, 1.98 V, 70 C, RC typical | -0.129 | -0.129 | 220.3 | 3.822 | -0.0034 | 1.436 | 0.90 |
| fs, 1.98 V, 70 C, RC typical | -0.114 | -0.114 | 220.3 | 3.770 | -0.0035 | 1.436 | 0.81 |

## Rows as signoff sim judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual input offset of op-amp A after trim (transistors) | at most 0.6 | 0.12866 | mV | sf_hot | 0.013327 | 0.12866 | met on the schematic |
| Residual input offset of op-amp B after trim (transistors) | at most 0.6 | 0.12866 | mV | sf_hot | 0.013305 | 0.12866 | met on the schematic |
| Clock periods from reset release to calibration done (transistors) | at most 256 | 220.25 | periods | ss_hot | 220.25 | 220.25 | met on the schematic |
| Supply power after calibration, at typical, 1.8 V and 27 C (transistors) | at most 4 | 3.8222 | uW | sf_hot | 3.0336 | 3.8222 | met on the schematic |
| Passband DC gain (transistors) | at least -0.25, at most 0.25 | -0.0078 | dB | ss_hot | -0.0078 | -0.0034 | met on the schematic |
| Calibrated filter against the ideal 250 Hz Butterworth, 200 mV step over 200 clock periods, at typical (transistors) | at most 3 | 1.4404 | % | ff_hot_high_rc | 1.4066 | 1.4404 | met on the schematic |
| Calibrated filter against the ideal 250 Hz Butterworth, 200 mV step over 200 clock periods (transistors) | at most 3 | 1.4404 | % | ff_hot_high_rc | 1.4066 | 1.4404 | met on the schematic |
| Op-amp open-loop DC gain into its switched load (extracted) | at least 66 | 80.463 | dB | sf_cold | 80.463 | 84.286 | met on the schematic |
| Op-amp phase margin at unity feedback into its switched load (extracted) | at least 55 | 59.888 | deg | ss_cold_low_rc | 59.888 | 66.026 | met on the schematic |
| Largest DNL of the trim DAC over its 64 codes, in mean code steps (schematic) | at most 0.5 | 0.060125 | LSB | fs_hot | 0.030832 | 0.060125 | met on the schematic |
| Smallest gap between the two phases and between the delayed phases (schematic) | at least 10 | 24.036 | ns | ff_cold | 24.036 | 42.679 | met on the schematic |
| Smallest phase gap at 1.62 V and 70 C, the crossing where the enable flop once missed en and the phases never started (schematic) | at least 10 | 31.582 | ns | ff_hot_1v62 temp=70 vdd=1.62 | 31.582 | 42.679 | met on the schematic |
| Residual offset of op-amp A after its search alone, read in the hold period that the bench finds from cm_a (transistors) | at most 0.6 | 0.12866 | mV | sf_hot | 0.013327 | 0.12866 | met on the schematic |
| Phase margin of op-amp A in the unity-gain reset of its own search, phases stopped (extracted) | at least 55 | 68.213 | deg | ss_cold_low_rc | 68.213 | 75.295 | met on the schematic |
| Phase margin of op-amp B in the unity-gain reset of its own search, phases stopped (extracted) | at least 55 | 68.241 | deg | ss_cold_low_rc | 68.241 | 75.31 | met on the schematic |
| Switch on-resistance at vcm, which sets the integrator reset and sampling time constants (schematic) | at most 100 | 61.472 | kOhm | ss_cold_low_rc | 7.2336 | 61.472 | met on the schematic |
| Latch decision time for a 1 mV input (schematic) | at most 100 | 13.35 | ns | ss_hot | 6.0428 | 13.35 | met on the schematic |
| Largest output sample from vcm in the first 100 periods after calibration, before the step (schematic) | at most 5 | 0.89778 | mV | sf_hot | 0.26316 | 0.89778 | met on the schematic |
