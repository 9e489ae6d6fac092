# Reference buffer: phase margin against load

Run: `make buf-sweep` on 2026-12-26, tree d8aab3b-dirty. Simulated: buf_loop on the buffer's extracted core (Tian's double injection in the OUT-to-INN tie, sar_bias and the reference string on VREF as schematics, 1 nF pad route off). Predicted: make size's nodal equations of the circuit (sizing/loop.py), and the reference document's (5)/(8), both with the gm, gds and capacitances of an ngspice .op of the schematic at the same corner (sizing/drawn.py) and the drawn core's wiring on the loop nodes from make size's own extraction (sizing/wiring.py); the nodal figure without the wiring beside them. Written by sizing/sweep.py.

## tt

(10)/(11): lowest PM 30.3 deg at 85 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM nodal, no wiring (deg) | PM (5)/(8) (deg) | GM simulated (dB) | GM predicted (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|---|---|
| 20p | 62.4 | 62.6 | 76.1 | 54.8 | 15.2 | 18.8 | 8.31 | 8.16 |
| 33p | 55.2 | 55.3 | 67.5 | 43.5 | 19.2 | 23.0 | 6.46 | 6.37 |
| 47p | 51.6 | 51.6 | 63.1 | 36.9 | 22.6 | 25.8 | 5.39 | 5.32 |
| 68p | 49.3 | 49.2 | 60.1 | 30.9 | 25.1 | 29.1 | 4.44 | 4.39 |
| 100p | 48.4 | 48.2 | 58.6 | 41.7 | 28.6 | 32.5 | 3.61 | 3.58 |
| 220p | 51.3 | 50.9 | 60.9 | 45.7 | 35.6 | 39.0 | 2.3 | 2.29 |
| 470p | 59.3 | 58.8 | 68.1 | 54.4 | 42.3 | 45.7 | 1.41 | 1.4 |
| 1n | 70.0 | 69.5 | 76.7 | 65.9 | 48.9 | 52.3 | 0.792 | 0.794 |
| 2.2n | 79.9 | 79.6 | 83.9 | 76.7 | 54.9 | 59.1 | 0.396 | 0.397 |
| 3.3n | 83.8 | 83.6 | 86.6 | 80.7 | 58.4 | 60.0 | 0.27 | 0.271 |
| 4.7n | 86.6 | 86.5 | 88.7 | 83.3 | 60.0 | 60.0 | 0.192 | 0.192 |
| 6.8n | 89.2 | 89.1 | 90.7 | 85.3 | 60.0 | 60.0 | 0.133 | 0.134 |
| 10n | 91.9 | 91.8 | 92.9 | 86.8 | 60.0 | 60.0 | 0.0908 | 0.0911 |
| 15n | 95.0 | 94.9 | 95.7 | 87.9 | 60.0 | 60.0 | 0.0602 | 0.0604 |

Lowest simulated PM 48.4 deg at 100p; lowest predicted 48.2 deg at 100p.

## ss_cold

(10)/(11): lowest PM 27.0 deg at 89 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM nodal, no wiring (deg) | PM (5)/(8) (deg) | GM simulated (dB) | GM predicted (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|---|---|
| 20p | 59.7 | 59.8 | 72.8 | 52.4 | 17.3 | 21.1 | 6.77 | 6.72 |
| 33p | 52.5 | 52.5 | 64.3 | 41.6 | 22.1 | 25.2 | 5.3 | 5.27 |
| 47p | 48.9 | 48.8 | 59.9 | 35.2 | 24.5 | 27.9 | 4.43 | 4.41 |
| 68p | 46.5 | 46.4 | 56.8 | 29.5 | 27.8 | 31.3 | 3.67 | 3.65 |
| 100p | 45.4 | 45.2 | 55.3 | 39.1 | 31.3 | 34.2 | 2.99 | 2.98 |
| 220p | 47.9 | 47.5 | 57.2 | 42.7 | 37.4 | 41.1 | 1.93 | 1.93 |
| 470p | 55.5 | 55.0 | 64.5 | 50.9 | 44.1 | 47.8 | 1.2 | 1.2 |
| 1n | 66.4 | 65.9 | 73.8 | 62.5 | 50.6 | 54.3 | 0.692 | 0.696 |
| 2.2n | 77.2 | 76.9 | 81.9 | 74.3 | 57.5 | 60.0 | 0.352 | 0.355 |
| 3.3n | 81.5 | 81.2 | 84.8 | 78.9 | 60.0 | 60.0 | 0.241 | 0.243 |
| 4.7n | 84.5 | 84.3 | 86.9 | 82.0 | 60.0 | 60.0 | 0.172 | 0.173 |
| 6.8n | 87.0 | 86.9 | 88.7 | 84.4 | 60.0 | 60.0 | 0.12 | 0.121 |
| 10n | 89.3 | 89.2 | 90.5 | 86.2 | 60.0 | 60.0 | 0.0819 | 0.0826 |
| 15n | 91.7 | 91.6 | 92.5 | 87.4 | 60.0 | 60.0 | 0.0547 | 0.0552 |

Lowest simulated PM 45.4 deg at 100p; lowest predicted 45.2 deg at 100p.

## ff_hot

(10)/(11): lowest PM 31.6 deg at 71 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM nodal, no wiring (deg) | PM (5)/(8) (deg) | GM simulated (dB) | GM predicted (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|---|---|
| 20p | 60.0 | 61.0 | 74.4 | 52.1 | 13.5 | 17.2 | 10 | 9.77 |
| 33p | 54.0 | 54.6 | 66.8 | 41.3 | 17.5 | 21.4 | 7.67 | 7.52 |
| 47p | 51.1 | 51.6 | 63.1 | 34.9 | 20.9 | 24.7 | 6.34 | 6.24 |
| 68p | 49.6 | 49.8 | 60.8 | 29.3 | 23.5 | 27.5 | 5.19 | 5.12 |
| 100p | 49.4 | 49.6 | 60.1 | 43.0 | 27.0 | 31.0 | 4.19 | 4.14 |
| 220p | 53.8 | 53.6 | 63.6 | 48.3 | 34.0 | 38.0 | 2.63 | 2.61 |
| 470p | 62.8 | 62.5 | 71.4 | 58.0 | 40.6 | 44.6 | 1.57 | 1.56 |
| 1n | 73.4 | 73.2 | 79.5 | 69.5 | 46.4 | 50.7 | 0.859 | 0.857 |
| 2.2n | 82.6 | 82.4 | 86.0 | 79.2 | 53.3 | 57.6 | 0.42 | 0.419 |
| 3.3n | 86.2 | 86.1 | 88.5 | 82.5 | 56.8 | 60.0 | 0.284 | 0.284 |
| 4.7n | 89.0 | 88.9 | 90.7 | 84.7 | 59.9 | 60.0 | 0.201 | 0.201 |
| 6.8n | 91.8 | 91.7 | 93.0 | 86.3 | 60.0 | 60.0 | 0.139 | 0.139 |
| 10n | 95.0 | 95.0 | 95.9 | 87.5 | 60.0 | 60.0 | 0.0944 | 0.0943 |
| 15n | 99.3 | 99.2 | 99.9 | 88.3 | 60.0 | 60.0 | 0.0619 | 0.0618 |

Lowest simulated PM 49.4 deg at 100p; lowest predicted 49.6 deg at 100p.
