# Reference buffer: phase margin against load

Run: `make buf-sweep` on 2026-12-25, tree 698e760-dirty. Simulated: buf_loop on the schematic (Tian's double injection in the OUT-to-INN tie, sar_bias and the reference string on VREF, 1 nF pad route off). Predicted: make size's (5)/(8) with the gm, gds and capacitances of an ngspice .op of the drawn circuit at the same corner (sizing/drawn.py). Written by sizing/sweep.py.

## tt

(10)/(11): lowest PM 31.2 deg at 138 pF

| load | PM simulated (deg) | PM predicted (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|
| 20p | 75.0 | 66.7 | 14.5 | 3.46 | 3.76 |
| 33p | 64.6 | 54.1 | 18.8 | 2.83 | 3.14 |
| 47p | 58.7 | 46.2 | 22.3 | 2.41 | 2.72 |
| 68p | 54.0 | 38.9 | 25.7 | 2.02 | 2.31 |
| 100p | 50.6 | 32.5 | 28.5 | 1.67 | 1.93 |
| 220p | 48.8 | 43.3 | 35.6 | 1.1 | 1.15 |
| 470p | 53.0 | 49.0 | 42.3 | 0.708 | 0.744 |
| 1n | 61.9 | 59.1 | 48.9 | 0.426 | 0.452 |
| 2.2n | 72.8 | 71.0 | 55.7 | 0.227 | 0.243 |
| 3.3n | 77.6 | 76.3 | 59.3 | 0.158 | 0.17 |
| 4.7n | 80.9 | 79.9 | 60.0 | 0.114 | 0.122 |
| 6.8n | 83.6 | 82.8 | 60.0 | 0.0799 | 0.0858 |
| 10n | 85.6 | 85.1 | 60.0 | 0.0549 | 0.059 |
| 15n | 87.1 | 86.7 | 60.0 | 0.0369 | 0.0396 |

Lowest simulated PM 48.8 deg at 220p; lowest predicted 32.5 deg at 100p.

## ss_cold

(10)/(11): lowest PM 22.9 deg at 95 pF

| load | PM simulated (deg) | PM predicted (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|
| 20p | 59.7 | 49.7 | 23.3 | 2.31 | 2.68 |
| 33p | 51.8 | 39.5 | 27.0 | 1.86 | 2.15 |
| 47p | 47.7 | 33.4 | 30.2 | 1.57 | 1.82 |
| 68p | 44.7 | 28.0 | 33.5 | 1.31 | 1.53 |
| 100p | 43.0 | 36.0 | 36.9 | 1.08 | 1.15 |
| 220p | 44.0 | 38.9 | 43.9 | 0.711 | 0.763 |
| 470p | 50.4 | 46.4 | 50.5 | 0.455 | 0.491 |
| 1n | 60.8 | 57.7 | 57.1 | 0.272 | 0.296 |
| 2.2n | 72.7 | 70.6 | 60.0 | 0.143 | 0.158 |
| 3.3n | 77.6 | 76.0 | 60.0 | 0.0993 | 0.11 |
| 4.7n | 81.0 | 79.8 | 60.0 | 0.0712 | 0.0789 |
| 6.8n | 83.6 | 82.8 | 60.0 | 0.0499 | 0.0553 |
| 10n | 85.7 | 85.1 | 60.0 | 0.0342 | 0.038 |
| 15n | 87.1 | 86.7 | 60.0 | 0.0229 | 0.0254 |

Lowest simulated PM 43.0 deg at 100p; lowest predicted 28.0 deg at 68p.

## ff_hot

(10)/(11): lowest PM 43.1 deg at 96 pF

| load | PM simulated (deg) | PM predicted (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|
| 20p | 78.7 | 68.4 | 11.0 | 4.2 | 4.52 |
| 33p | 69.2 | 55.7 | 16.5 | 3.36 | 3.8 |
| 47p | 64.2 | 47.6 | 19.1 | 2.83 | 3.3 |
| 68p | 60.5 | 40.2 | 22.7 | 2.34 | 2.81 |
| 100p | 58.5 | 50.7 | 26.3 | 1.91 | 1.94 |
| 220p | 59.6 | 54.1 | 33.4 | 1.21 | 1.26 |
| 470p | 66.3 | 62.2 | 40.1 | 0.725 | 0.768 |
| 1n | 75.2 | 72.2 | 46.7 | 0.398 | 0.427 |
| 2.2n | 83.2 | 80.6 | 53.6 | 0.196 | 0.211 |
| 3.3n | 86.3 | 83.5 | 57.2 | 0.133 | 0.144 |
| 4.7n | 88.7 | 85.4 | 60.0 | 0.0944 | 0.102 |
| 6.8n | 91.2 | 86.8 | 60.0 | 0.0656 | 0.0712 |
| 10n | 93.9 | 87.8 | 60.0 | 0.0445 | 0.0487 |
| 15n | 97.4 | 88.6 | 60.0 | 0.0293 | 0.0326 |

Lowest simulated PM 58.5 deg at 100p; lowest predicted 40.2 deg at 68p.
