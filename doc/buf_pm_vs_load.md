# Reference buffer: phase margin against load

Run: `make buf-sweep` on 2026-12-26, tree 2e3c06d-dirty. Simulated: buf_loop on the buffer's extracted core (Tian's double injection in the OUT-to-INN tie, sar_bias and the reference string on VREF as schematics, 1 nF pad route off). Predicted: make size's nodal equations of the circuit (sizing/loop.py), and the reference document's (5)/(8), both with the gm, gds and capacitances of an ngspice .op of the schematic at the same corner (sizing/drawn.py), which lacks the drawn wiring (about 0.13 pF more on v1, so the prediction reads high). Written by sizing/sweep.py.

## tt

(10)/(11): lowest PM 38.1 deg at 113 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 59.7 | 74.2 | 71.6 | 11.8 | 9.98 | 13.7 |
| 33p | 53.0 | 67.0 | 58.1 | 15.9 | 7.4 | 9.64 |
| 47p | 49.0 | 62.0 | 49.7 | 19.3 | 6.08 | 7.81 |
| 68p | 46.0 | 58.0 | 42.0 | 21.9 | 4.97 | 6.33 |
| 100p | 44.1 | 55.3 | 35.1 | 25.4 | 4.03 | 5.1 |
| 220p | 44.7 | 54.7 | 49.2 | 32.5 | 2.61 | 3.23 |
| 470p | 50.6 | 60.0 | 56.5 | 38.3 | 1.66 | 2 |
| 1n | 60.6 | 69.0 | 66.9 | 44.9 | 0.991 | 1.14 |
| 2.2n | 72.3 | 78.2 | 77.1 | 51.8 | 0.525 | 0.581 |
| 3.3n | 77.3 | 81.7 | 80.9 | 55.3 | 0.364 | 0.398 |
| 4.7n | 80.7 | 84.0 | 83.4 | 58.4 | 0.262 | 0.284 |
| 6.8n | 83.4 | 85.8 | 85.4 | 60.0 | 0.183 | 0.198 |
| 10n | 85.5 | 87.1 | 86.8 | 60.0 | 0.126 | 0.136 |
| 15n | 87.0 | 88.1 | 87.9 | 60.0 | 0.0843 | 0.0909 |

Lowest simulated PM 44.1 deg at 100p; lowest predicted 54.7 deg at 220p.

## ss_cold

(10)/(11): lowest PM 33.9 deg at 96 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 55.5 | 68.8 | 62.2 | 15.4 | 7.33 | 9.64 |
| 33p | 48.8 | 61.1 | 50.4 | 20.2 | 5.57 | 7.14 |
| 47p | 45.2 | 56.7 | 43.1 | 22.6 | 4.62 | 5.85 |
| 68p | 42.5 | 53.4 | 36.3 | 25.9 | 3.8 | 4.77 |
| 100p | 41.1 | 51.4 | 44.1 | 29.4 | 3.09 | 3.86 |
| 220p | 42.4 | 52.3 | 47.3 | 35.5 | 2.01 | 2.45 |
| 470p | 48.7 | 58.7 | 55.4 | 42.1 | 1.28 | 1.52 |
| 1n | 59.2 | 68.4 | 66.5 | 48.7 | 0.771 | 0.865 |
| 2.2n | 71.4 | 78.0 | 77.0 | 55.6 | 0.409 | 0.438 |
| 3.3n | 76.6 | 81.6 | 80.9 | 59.1 | 0.285 | 0.3 |
| 4.7n | 80.2 | 83.9 | 83.4 | 60.0 | 0.205 | 0.213 |
| 6.8n | 83.1 | 85.7 | 85.4 | 60.0 | 0.143 | 0.149 |
| 10n | 85.2 | 87.1 | 86.8 | 60.0 | 0.0983 | 0.102 |
| 15n | 86.8 | 88.1 | 87.9 | 60.0 | 0.0659 | 0.0682 |

Lowest simulated PM 41.1 deg at 100p; lowest predicted 51.4 deg at 100p.

## ff_hot

(10)/(11): lowest PM 40.1 deg at 83 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 55.6 | 69.8 | 65.5 | 11.4 | 11.1 | 15.2 |
| 33p | 50.5 | 64.4 | 52.9 | 15.5 | 8.14 | 10.6 |
| 47p | 47.6 | 60.6 | 45.1 | 18.9 | 6.66 | 8.56 |
| 68p | 45.7 | 57.8 | 38.0 | 21.4 | 5.42 | 6.89 |
| 100p | 45.0 | 56.3 | 48.7 | 25.0 | 4.38 | 5.5 |
| 220p | 47.9 | 58.3 | 53.1 | 32.0 | 2.78 | 3.41 |
| 470p | 55.9 | 65.4 | 61.9 | 37.8 | 1.72 | 2.03 |
| 1n | 66.8 | 74.4 | 72.3 | 44.4 | 0.983 | 1.11 |
| 2.2n | 77.4 | 82.0 | 80.7 | 51.3 | 0.497 | 0.541 |
| 3.3n | 81.4 | 84.7 | 83.6 | 54.8 | 0.34 | 0.367 |
| 4.7n | 84.1 | 86.5 | 85.5 | 57.9 | 0.242 | 0.26 |
| 6.8n | 86.3 | 88.0 | 86.8 | 60.0 | 0.169 | 0.181 |
| 10n | 88.1 | 89.2 | 87.8 | 60.0 | 0.115 | 0.124 |
| 15n | 89.8 | 90.5 | 88.6 | 60.0 | 0.0772 | 0.0827 |

Lowest simulated PM 45.0 deg at 100p; lowest predicted 56.3 deg at 100p.
