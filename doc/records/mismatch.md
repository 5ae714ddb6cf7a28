# Trim bench over mismatch samples

Made by `make mismatch` (signoff sim of the trim bench at tt, 1.8 V, 27 C, then scripts/mismatch_record.py). Each sample is one seeded mismatch draw of every device. The bench powers up the whole filter with its co-simulated logic and runs the search of op-amp A alone (transistors, with the op-amp's folded extraction).

| Figure | Value |
|---|---|
| samples run | 100 of 100 |
| worst residual after trim | 0.190 mV (sample 3), limit 0.6 mV |
| offset before trim, mean | -0.650 mV |
| offset before trim, sigma | 1.588 mV |
| codes at 0 or 63 | 0 |

## Codes

| Code | Samples |
|---|---|
| 15 | 1 |
| 17 | 1 |
| 19 | 3 |
| 20 | 4 |
| 21 | 3 |
| 22 | 3 |
| 23 | 2 |
| 24 | 4 |
| 25 | 5 |
| 26 | 3 |
| 27 | 6 |
| 28 | 9 |
| 29 | 5 |
| 30 | 4 |
| 31 | 7 |
| 32 | 6 |
| 33 | 7 |
| 34 | 6 |
| 35 | 7 |
| 36 | 3 |
| 37 | 7 |
| 38 | 1 |
| 39 | 1 |
| 40 | 1 |
| 45 | 1 |

## Failing samples

None: every sample ran, met the limit and ended inside the code range.
