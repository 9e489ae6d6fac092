# Reference buffer: phase margin against load

Run: `make buf-sweep` on 2026-12-25, tree 5ed3009-dirty. Simulated: buf_loop on the schematic (Tian's double injection in the OUT-to-INN tie, sar_bias and the reference string on VREF, 1 nF pad route off). Predicted: make size's nodal equations of the drawn circuit (sizing/loop.py), and the reference document's (5)/(8), both with the gm, gds and capacitances of an ngspice .op of the drawn circuit at the same corner (sizing/drawn.py). Written by sizing/sweep.py.

## tt

(10)/(11): lowest PM 26.9 deg at 113 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 61.1 | 64.2 | 59.8 | 12.2 | 10.2 | 10.5 |
| 33p | 54.0 | 56.3 | 48.0 | 16.3 | 7.57 | 7.86 |
| 47p | 49.8 | 51.7 | 40.8 | 19.7 | 6.22 | 6.47 |
| 68p | 46.6 | 48.2 | 34.3 | 22.3 | 5.09 | 5.3 |
| 100p | 44.5 | 45.8 | 28.6 | 25.8 | 4.13 | 4.3 |
| 220p | 44.8 | 45.6 | 41.0 | 32.9 | 2.67 | 2.79 |
| 470p | 50.5 | 50.9 | 47.8 | 38.7 | 1.7 | 1.78 |
| 1n | 60.4 | 60.6 | 58.6 | 45.3 | 1.02 | 1.07 |
| 2.2n | 72.1 | 72.1 | 71.0 | 52.2 | 0.541 | 0.566 |
| 3.3n | 77.1 | 77.1 | 76.3 | 55.7 | 0.376 | 0.394 |
| 4.7n | 80.6 | 80.6 | 80.0 | 58.8 | 0.27 | 0.283 |
| 6.8n | 83.3 | 83.3 | 82.9 | 60.0 | 0.189 | 0.198 |
| 10n | 85.4 | 85.4 | 85.1 | 60.0 | 0.13 | 0.136 |
| 15n | 86.9 | 86.9 | 86.7 | 60.0 | 0.0871 | 0.0913 |

Lowest simulated PM 44.5 deg at 100p; lowest predicted 45.6 deg at 220p.

## ss_cold

(10)/(11): lowest PM 22.8 deg at 96 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 55.2 | 57.4 | 51.1 | 16.5 | 7.19 | 7.55 |
| 33p | 48.5 | 50.2 | 40.8 | 20.4 | 5.49 | 5.76 |
| 47p | 44.9 | 46.3 | 34.7 | 23.7 | 4.55 | 4.77 |
| 68p | 42.3 | 43.5 | 29.1 | 27.0 | 3.74 | 3.93 |
| 100p | 40.9 | 41.8 | 35.8 | 30.5 | 3.05 | 3.2 |
| 220p | 42.3 | 42.7 | 38.6 | 36.6 | 1.98 | 2.08 |
| 470p | 48.8 | 48.9 | 46.1 | 43.2 | 1.27 | 1.33 |
| 1n | 59.4 | 59.2 | 57.4 | 49.8 | 0.759 | 0.8 |
| 2.2n | 71.6 | 71.4 | 70.3 | 56.6 | 0.403 | 0.425 |
| 3.3n | 76.8 | 76.6 | 75.8 | 60.0 | 0.28 | 0.296 |
| 4.7n | 80.3 | 80.2 | 79.6 | 60.0 | 0.201 | 0.212 |
| 6.8n | 83.2 | 83.1 | 82.7 | 60.0 | 0.141 | 0.149 |
| 10n | 85.3 | 85.2 | 84.9 | 60.0 | 0.0965 | 0.102 |
| 15n | 86.9 | 86.8 | 86.6 | 60.0 | 0.0647 | 0.0685 |

Lowest simulated PM 40.9 deg at 100p; lowest predicted 41.8 deg at 100p.

## ff_hot

(10)/(11): lowest PM 29.2 deg at 83 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 57.4 | 61.0 | 55.1 | 11.5 | 11.4 | 11.8 |
| 33p | 52.0 | 54.6 | 44.0 | 15.7 | 8.4 | 8.77 |
| 47p | 48.9 | 51.1 | 37.3 | 19.1 | 6.87 | 7.18 |
| 68p | 46.8 | 48.6 | 31.3 | 21.6 | 5.59 | 5.85 |
| 100p | 46.0 | 47.4 | 40.9 | 25.1 | 4.51 | 4.73 |
| 220p | 48.7 | 49.5 | 45.0 | 32.2 | 2.87 | 3.01 |
| 470p | 56.6 | 56.9 | 53.8 | 38.1 | 1.77 | 1.86 |
| 1n | 67.4 | 67.5 | 65.4 | 44.7 | 1.01 | 1.06 |
| 2.2n | 77.8 | 77.8 | 76.4 | 51.5 | 0.507 | 0.535 |
| 3.3n | 81.7 | 81.7 | 80.5 | 55.0 | 0.347 | 0.366 |
| 4.7n | 84.3 | 84.3 | 83.2 | 58.1 | 0.247 | 0.26 |
| 6.8n | 86.5 | 86.4 | 85.2 | 60.0 | 0.172 | 0.181 |
| 10n | 88.2 | 88.2 | 86.7 | 60.0 | 0.118 | 0.124 |
| 15n | 89.9 | 89.7 | 87.8 | 60.0 | 0.0786 | 0.0829 |

Lowest simulated PM 46.0 deg at 100p; lowest predicted 47.4 deg at 100p.
