# Trim bench over mismatch samples

Made by `make mismatch` (signoff sim of the trim bench at tt, 1.8 V, 27 C, then scripts/mismatch_record.py). Each sample is one seeded mismatch draw of every device. The bench powers up the whole filter with its co-simulated logic and runs the search of op-amp A alone (transistors, with the op-amp's folded extraction).

| Figure | Value |
|---|---|
| samples run | 100 of 100 |
| worst residual after trim | 0.187 mV (sample 45), limit 0.6 mV |
| offset before trim, mean | -0.803 mV |
| offset before trim, sigma | 1.484 mV |
| codes at 0 or 63 | 0 |

## Codes

| Code | Samples |
|---|---|
| 18 | 1 |
| 19 | 2 |
| 20 | 2 |
| 21 | 6 |
| 22 | 5 |
| 23 | 6 |
| 24 | 2 |
| 25 | 4 |
| 26 | 8 |
| 27 | 5 |
| 28 | 6 |
| 29 | 8 |
| 30 | 4 |
| 31 | 9 |
| 32 | 7 |
| 33 | 5 |
| 34 | 2 |
| 35 | 3 |
| 36 | 4 |
| 37 | 7 |
| 38 | 2 |
| 39 | 2 |

## Failing samples

None: every sample ran, met the limit and ended inside the code range.
