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
| ss, 1.98 V, 0 C, RC high | 84.3 | 62.5 | 70.4 | 70.4 | 0.046 | 0.290 | 33.3 | 9.1 | 10.0 | -0.559 | -0.113 | 30 |
| ss, 1.62 V, 70 C, RC high | 82.2 | 62.5 | 69.6 | 69.6 | 0.039 | 0.330 | 42.7 | 40.6 | 13.3 | -0.769 | 0.081 | 29 |
| ff, 1.62 V, 70 C, RC low | 82.1 | 58.2 | 65.4 | 65.4 | 0.039 | 0.331 | 31.6 | 23.2 | 8.7 | -0.790 | 0.084 | 29 |
| ff, 1.98 V, 0 C, RC low | 84.2 | 57.9 | 65.6 | 65.6 | 0.046 | 0.290 | 24.0 | 7.2 | 6.3 | -0.557 | -0.111 | 30 |
| ff, 1.62 V, 70 C, RC high | 82.1 | 63.2 | 70.7 | 70.7 | 0.039 | 0.331 | 37.4 | 23.2 | 8.4 | -0.789 | 0.084 | 29 |
| ff, 1.98 V, 0 C, RC high | 84.2 | 63.3 | 71.3 | 71.3 | 0.046 | 0.290 | 30.5 | 7.2 | 6.0 | -0.557 | -0.111 | 30 |
| ss, 1.62 V, 0 C, RC low | 82.3 | 57.3 | 63.8 | 63.8 | 0.026 | 0.263 | 35.0 | 61.5 | 13.1 | -0.662 | 0.013 | 29 |
| ff, 1.98 V, 70 C, RC high | 83.8 | 63.4 | 71.3 | 71.3 | 0.052 | 0.357 | 34.2 | 8.9 | 7.3 | -0.713 | -0.119 | 30 |
| sf, 1.62 V, 0 C, RC typical | 80.5 | 60.5 | 67.5 | 67.5 | 0.031 | 0.260 | 34.4 | 32.5 | 8.2 | -0.746 | -0.076 | 29 |
| fs, 1.62 V, 0 C, RC typical | 82.9 | 60.2 | 66.9 | 66.9 | 0.035 | 0.267 | 36.9 | 54.2 | 12.4 | -0.629 | 0.054 | 29 |
| sf, 1.98 V, 70 C, RC typical | 83.7 | 60.8 | 68.6 | 68.6 | 0.050 | 0.354 | 28.9 | 9.6 | 7.5 | -0.724 | -0.129 | 30 |
| fs, 1.98 V, 70 C, RC typical | 83.8 | 61.0 | 68.8 | 68.8 | 0.060 | 0.361 | 32.7 | 10.1 | 10.8 | -0.677 | -0.114 | 30 |

Gain and PM are the worst of opamp_ac's three loops into their switched loads, Reset PM the phase margin of each op-amp in the unity-gain reset of its search, DNL and Step the trim DAC's, Gap the smallest phase gap, Ron the switch at vcm, Latch the decision time for 1 mV, and Vos0, Vos and Code the offset of op-amp A before and after its search and the code found (trim bench).

## Filter

| Crossing | Vos A mV | Vos B mV | Cal periods | Power uW | DC gain dB | Step error % | Excursion mV |
|---|---|---|---|---|---|---|---|
| ss, 1.98 V, 0 C, RC high | -0.113 | -0.113 | 220.3 | 3.753 | -0.0039 | 1.431 | 0.81 |
| ss, 1.62 V, 70 C, RC high | 0.081 | 0.081 | 220.3 | 3.053 | -0.0075 | 1.427 | 0.52 |
| ff, 1.62 V, 70 C, RC low | 0.084 | 0.084 | 220.3 | 3.073 | -0.0063 | 1.406 | 0.66 |
| ff, 1.98 V, 0 C, RC low | -0.111 | -0.111 | 220.3 | 3.782 | -0.0038 | 1.431 | 0.87 |
| ff, 1.62 V, 70 C, RC high | 0.084 | 0.084 | 220.3 | 3.080 | -0.0075 | 1.422 | 0.59 |
| ff, 1.98 V, 0 C, RC high | -0.111 | -0.111 | 220.3 | 3.787 | -0.0039 | 1.432 | 0.80 |
| ss, 1.62 V, 0 C, RC low | 0.013 | 0.013 | 220.3 | 3.039 | -0.0058 | 1.407 | 0.19 |
| ff, 1.98 V, 70 C, RC high | -0.119 | -0.119 | 220.3 | 3.806 | -0.0032 | 1.447 | 0.83 |
| sf, 1.62 V, 0 C, RC typical | -0.076 | -0.076 | 220.3 | 3.066 | -0.0050 | 1.413 | 0.28 |
| fs, 1.62 V, 0 C, RC typical | 0.054 | 0.054 | 220.3 | 3.034 | -0.0063 | 1.408 | 0.45 |
| sf, 1.98 V, 70 C, RC typical | -0.129 | -0.129 | 220.3 | 3.805 | -0.0038 | 1.437 | 0.91 |
| fs, 1.98 V, 70 C, RC typical | -0.114 | -0.114 | 220.3 | 3.764 | -0.0032 | 1.439 | 0.82 |

## Sleep mode

| Crossing | Recal periods | Vos A mV | Vos B mV | Power uW | DC gain dB | Step error % | Back periods |
|---|---|---|---|---|---|---|---|
| ss, 1.98 V, 0 C, RC high | 232.4 | 0.167 | 0.167 | 1.967 | -0.0044 | 1.179 | 220.4 |
| ss, 1.62 V, 70 C, RC high | 232.4 | 0.101 | 0.101 | 1.605 | -0.0085 | 1.156 | 220.4 |
| ff, 1.62 V, 70 C, RC low | 232.4 | 0.109 | 0.109 | 1.616 | -0.0096 | 1.155 | 220.4 |
| ff, 1.98 V, 0 C, RC low | 232.4 | -0.120 | -0.120 | 1.982 | -0.0009 | 1.201 | 220.4 |
| ff, 1.62 V, 70 C, RC high | 232.4 | 0.105 | 0.105 | 1.617 | -0.0089 | 1.157 | 220.4 |
| ff, 1.98 V, 0 C, RC high | 232.4 | -0.118 | -0.118 | 1.983 | -0.0018 | 1.195 | 220.4 |
| ss, 1.62 V, 0 C, RC low | 232.4 | 0.015 | 0.015 | 1.598 | -0.0082 | 1.161 | 220.4 |
| ff, 1.98 V, 70 C, RC high | 232.4 | -0.104 | -0.104 | 1.991 | -0.0024 | 1.193 | 220.4 |
| sf, 1.62 V, 0 C, RC typical | 232.4 | -0.054 | -0.054 | 1.613 | -0.0070 | 1.165 | 220.4 |
| fs, 1.62 V, 0 C, RC typical | 232.4 | 0.051 | 0.051 | 1.596 | -0.0083 | 1.160 | 220.4 |
| sf, 1.98 V, 70 C, RC typical | 232.4 | -0.115 | -0.115 | 1.993 | -0.0022 | 1.196 | 220.4 |
| fs, 1.98 V, 70 C, RC typical | 232.4 | -0.101 | -0.101 | 1.972 | -0.0021 | 1.194 | 220.4 |

The sleep bench's step error is against the 40 Hz Butterworth at clk/6, its offsets are read after the search at sleep bias, and Back is the recalibration after sleep falls.

## Rows as signoff sim judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual input offset of op-amp A after trim (transistors) | at most 0.6 | 0.12875 | mV | sf_hot | 0.013099 | 0.12875 | met on the schematic |
| Residual input offset of op-amp B after trim (transistors) | at most 0.6 | 0.12875 | mV | sf_hot | 0.013073 | 0.12875 | met on the schematic |
| Clock periods from reset release to calibration done (transistors) | at most 256 | 220.25 | periods | ss_cold_1v98 | 220.25 | 220.25 | met on the schematic |
| Supply power after calibration, at typical, 1.8 V and 27 C (transistors) | at most 4 | 3.806 | uW | ff_hot_high_rc | 3.034 | 3.806 | met on the schematic |
| Passband DC gain (transistors) | at least -0.25, at most 0.25 | -0.0075 | dB | ss_hot | -0.0075 | -0.0032 | met on the schematic |
| Calibrated filter against the ideal 250 Hz Butterworth, 200 mV step over 200 clock periods, at typical (transistors) | at most 3 | 1.4471 | % | ff_hot_high_rc | 1.4061 | 1.4471 | met on the schematic |
| Calibrated filter against the ideal 250 Hz Butterworth, 200 mV step over 200 clock periods (transistors) | at most 3 | 1.4471 | % | ff_hot_high_rc | 1.4061 | 1.4471 | met on the schematic |
| Op-amp open-loop DC gain into its switched load (extracted) | at least 66 | 80.46 | dB | sf_cold | 80.46 | 84.282 | met on the schematic |
| Op-amp phase margin at unity feedback into its switched load (extracted) | at least 55 | 57.253 | deg | ss_cold_low_rc | 57.253 | 63.369 | met on the schematic |
| Filter in sleep mode against the ideal 40 Hz Butterworth at clk/6, 200 mV step over 200 fclk periods (transistors) | at most 3 | 1.2013 | % | ff_cold | 1.1551 | 1.2013 | met on the schematic |
| Passband DC gain in sleep mode (transistors) | at least -0.25, at most 0.25 | -0.0096 | dB | ff_hot_1v62 | -0.0096 | -0.0009 | met on the schematic |
| Residual input offset of op-amp A after its search at sleep bias (transistors) | at most 0.6 | 0.16734 | mV | ss_cold_1v98 | 0.01536 | 0.16734 | met on the schematic |
| Residual input offset of op-amp B after its search at sleep bias (transistors) | at most 0.6 | 0.16734 | mV | ss_cold_1v98 | 0.01533 | 0.16734 | met on the schematic |
| Residual input offset of op-amp A after the search that follows the return to the 250 Hz mode (transistors) | at most 0.6 | 0.12875 | mV | sf_hot | 0.013096 | 0.12875 | met on the schematic |
| Residual input offset of op-amp B after the search that follows the return to the 250 Hz mode (transistors) | at most 0.6 | 0.12875 | mV | sf_hot | 0.013073 | 0.12875 | met on the schematic |
| Clock periods from the rise of sleep to run in sleep mode (transistors) | at most 256 | 232.4 | periods | ss_cold_1v98 | 232.4 | 232.4 | met on the schematic |
| Clock periods from the fall of sleep to run in the 250 Hz mode (transistors) | at most 256 | 220.4 | periods | ss_cold_1v98 | 220.4 | 220.4 | met on the schematic |
| Supply power in sleep mode after calibration, at typical, 1.8 V and 27 C (transistors) | at most 2 | 1.9929 | uW | sf_hot | 1.5956 | 1.9929 | met on the schematic |
| Largest DNL of the trim DAC over its 64 codes, in mean code steps (schematic) | at most 0.5 | 0.060124 | LSB | fs_hot | 0.025832 | 0.060124 | met on the schematic |
| Smallest gap between the two phases and between the delayed phases (schematic) | at least 10 | 24.036 | ns | ff_cold | 24.036 | 42.679 | met on the schematic |
| Smallest phase gap at 1.62 V and 70 C, the crossing where the enable flop once missed en and the phases never started (schematic) | at least 10 | 31.582 | ns | ff_hot_1v62 temp=70 vdd=1.62 | 31.582 | 42.679 | met on the schematic |
| Residual offset of op-amp A after its search alone, read in the hold period that the bench finds from cm_a (transistors) | at most 0.6 | 0.12875 | mV | sf_hot | 0.013099 | 0.12875 | met on the schematic |
| Phase margin of op-amp A in the unity-gain reset of its own search, phases stopped (extracted) | at least 55 | 63.817 | deg | ss_cold_low_rc | 63.817 | 71.332 | met on the schematic |
| Phase margin of op-amp B in the unity-gain reset of its own search, phases stopped (extracted) | at least 55 | 63.842 | deg | ss_cold_low_rc | 63.842 | 71.347 | met on the schematic |
| Op-amp open-loop DC gain into its switched load in sleep mode (extracted core at sleep bias) | at least 66 | 80.804 | dB | sf_cold sleep=1 | 80.804 | 83.925 | met on the schematic |
| Op-amp phase margin at unity feedback into its switched load in sleep mode (extracted core at sleep bias) | at least 55 | 56.735 | deg | ss_cold_low_rc sleep=1 | 56.735 | 63.055 | met on the schematic |
| Phase margin of op-amp A in the unity-gain reset of its own search in sleep mode, phases stopped (extracted core at sleep bias) | at least 55 | 65.421 | deg | ss_cold_low_rc sleep=1 | 65.421 | 72.353 | met on the schematic |
| Phase margin of op-amp B in the unity-gain reset of its own search in sleep mode, phases stopped (extracted core at sleep bias) | at least 55 | 65.448 | deg | ss_cold_low_rc sleep=1 | 65.448 | 72.369 | met on the schematic |
| Switch on-resistance at vcm, which sets the integrator reset and sampling time constants (schematic) | at most 100 | 61.472 | kOhm | ss_cold_low_rc | 7.2336 | 61.472 | met on the schematic |
| Latch decision time for a 1 mV input (schematic) | at most 100 | 13.35 | ns | ss_hot | 6.0428 | 13.35 | met on the schematic |
| Largest output sample from vcm in the first 100 periods after calibration, before the step (schematic) | at most 5 | 0.90694 | mV | sf_hot | 0.19201 | 0.90694 | met on the schematic |
