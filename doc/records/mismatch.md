# Trim bench over mismatch samples

Made by `make mismatch` (signoff sim of the trim bench at tt, 1.8 V, 27 C, then scripts/mismatch_record.py). Each sample is one seeded mismatch draw of every device. The bench powers up the whole filter with its co-simulated logic and runs the search of op-amp A alone (transistors, with the op-amp's folded extraction).

| Figure | Value |
|---|---|
| samples run | 100 of 100 |
| worst residual after trim | 0.183 mV (sample 73), limit 0.6 mV |
| offset before trim, mean | -0.623 mV |
| offset before trim, sigma | 1.249 mV |
| codes at 0 or 63 | 0 |

## Codes

| Code | Samples |
|---|---|
| 18 | 1 |
| 20 | 1 |
| 21 | 2 |
| 22 | 2 |
| 23 | 4 |
| 24 | 5 |
| 25 | 5 |
| 26 | 8 |
| 27 | 5 |
| 28 | 8 |
| 29 | 9 |
| 30 | 9 |
| 31 | 8 |
| 32 | 5 |
| 33 | 8 |
| 34 | 6 |
| 35 | 4 |
| 36 | 3 |
| 37 | 3 |
| 38 | 1 |
| 39 | 3 |

## Failing samples

None: every sample ran, met the limit and ended inside the code range.
