# Reference buffer: phase margin against load

Run: `make buf-sweep` on 2026-12-25, tree e57b8e3-dirty. Simulated: buf_loop on the schematic (Tian's double injection in the OUT-to-INN tie, sar_bias and the reference string on VREF, 1 nF pad route off). Predicted: make size's nodal equations of the drawn circuit (sizing/loop.py), and the reference document's (5)/(8), both with the gm, gds and capacitances of an ngspice .op of the drawn circuit at the same corner (sizing/drawn.py). Written by sizing/sweep.py.

## tt

(10)/(11): lowest PM 27.3 deg at 94 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 59.9 | 62.0 | 55.8 | 13.6 | 9.27 | 9.58 |
| 33p | 53.0 | 54.5 | 44.6 | 17.6 | 6.96 | 7.22 |
| 47p | 49.2 | 50.5 | 37.9 | 21.0 | 5.74 | 5.96 |
| 68p | 46.5 | 47.5 | 31.8 | 23.5 | 4.7 | 4.89 |
| 100p | 45.1 | 45.8 | 39.3 | 27.0 | 3.81 | 3.97 |
| 220p | 46.6 | 46.9 | 42.5 | 34.0 | 2.45 | 2.56 |
| 470p | 53.5 | 53.3 | 50.4 | 40.7 | 1.54 | 1.61 |
| 1n | 64.0 | 63.7 | 61.8 | 47.3 | 0.9 | 0.943 |
| 2.2n | 75.1 | 74.8 | 73.7 | 54.2 | 0.464 | 0.488 |
| 3.3n | 79.5 | 79.2 | 78.5 | 57.7 | 0.32 | 0.337 |
| 4.7n | 82.4 | 82.2 | 81.7 | 60.0 | 0.228 | 0.241 |
| 6.8n | 84.7 | 84.5 | 84.1 | 60.0 | 0.16 | 0.168 |
| 10n | 86.4 | 86.3 | 86.0 | 60.0 | 0.109 | 0.115 |
| 15n | 87.6 | 87.5 | 87.3 | 60.0 | 0.0732 | 0.0771 |

Lowest simulated PM 45.1 deg at 100p; lowest predicted 45.8 deg at 100p.

## ss_cold

(10)/(11): lowest PM 23.1 deg at 79 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 53.7 | 55.0 | 47.1 | 18.1 | 6.54 | 6.83 |
| 33p | 47.5 | 48.5 | 37.5 | 22.7 | 5.02 | 5.24 |
| 47p | 44.5 | 45.2 | 31.8 | 25.1 | 4.17 | 4.35 |
| 68p | 42.5 | 43.0 | 26.7 | 28.4 | 3.43 | 3.58 |
| 100p | 41.7 | 42.0 | 36.3 | 31.8 | 2.79 | 2.92 |
| 220p | 44.4 | 44.3 | 40.4 | 38.8 | 1.8 | 1.88 |
| 470p | 52.1 | 51.7 | 49.1 | 45.4 | 1.13 | 1.19 |
| 1n | 63.4 | 62.8 | 61.0 | 51.1 | 0.66 | 0.696 |
| 2.2n | 74.8 | 74.4 | 73.4 | 58.0 | 0.339 | 0.36 |
| 3.3n | 79.3 | 79.0 | 78.3 | 60.0 | 0.233 | 0.248 |
| 4.7n | 82.3 | 82.0 | 81.5 | 60.0 | 0.167 | 0.177 |
| 6.8n | 84.6 | 84.4 | 84.0 | 60.0 | 0.116 | 0.124 |
| 10n | 86.3 | 86.2 | 85.9 | 60.0 | 0.0796 | 0.0845 |
| 15n | 87.5 | 87.4 | 87.3 | 60.0 | 0.0532 | 0.0566 |

Lowest simulated PM 41.7 deg at 100p; lowest predicted 42.0 deg at 100p.

## ff_hot

(10)/(11): lowest PM 29.4 deg at 81 pF

| load | PM simulated (deg) | PM predicted, nodal (deg) | PM (5)/(8) (deg) | GM simulated (dB) | UGF simulated (MHz) | UGF predicted (MHz) |
|---|---|---|---|---|---|---|
| 20p | 57.9 | 60.9 | 54.6 | 11.5 | 11.4 | 11.7 |
| 33p | 52.4 | 54.6 | 43.6 | 15.6 | 8.38 | 8.68 |
| 47p | 49.4 | 51.1 | 37.0 | 19.0 | 6.85 | 7.11 |
| 68p | 47.3 | 48.7 | 31.1 | 21.6 | 5.58 | 5.8 |
| 100p | 46.6 | 47.6 | 41.1 | 25.1 | 4.5 | 4.68 |
| 220p | 49.5 | 49.9 | 45.3 | 32.2 | 2.85 | 2.97 |
| 470p | 57.5 | 57.5 | 54.2 | 38.9 | 1.75 | 1.83 |
| 1n | 68.3 | 68.1 | 65.9 | 44.6 | 0.992 | 1.04 |
| 2.2n | 78.6 | 78.4 | 76.7 | 51.5 | 0.498 | 0.524 |
| 3.3n | 82.5 | 82.3 | 80.7 | 55.0 | 0.34 | 0.358 |
| 4.7n | 85.2 | 85.0 | 83.4 | 58.1 | 0.242 | 0.254 |
| 6.8n | 87.5 | 87.3 | 85.4 | 60.0 | 0.168 | 0.177 |
| 10n | 89.6 | 89.4 | 86.8 | 60.0 | 0.115 | 0.121 |
| 15n | 91.8 | 91.6 | 87.9 | 60.0 | 0.0767 | 0.0808 |

Lowest simulated PM 46.6 deg at 100p; lowest predicted 47.6 deg at 100p.
