# Crossings of the specification's ranges

Written by crossings/run.py (`make crossings`; generated, do not edit) from its data, doc/crossings.csv. Every figure below is the worst value over a row's conditions that `signoff sim crossings/crossings.toml BENCH --corner C` judged for that row at that crossing: the reference buffer's extracted core in every bench that holds it, every other block its schematic (the netlists column names each). Outside CI.

Runs (date, tree) of each bench:

| bench | run | netlists |
|---|---|---|
| buf_loop | 2026-12-26, tree d2d59e2 | extracted: sar_refbuf; schematic: sar_bias, sar_clkdet, sar_refstring |
| buf_sysoff | 2026-12-26, tree d2d59e2 | extracted: sar_refbuf; schematic: sar_bias, sar_clkdet, sar_refstring |
| buf_step | 2026-12-26, tree d2d59e2 | extracted: sar_refbuf; schematic: sar_bias, sar_clkdet, sar_refstring |
| bias_start | 2026-12-26, tree d2d59e2 | extracted: sar_refbuf; schematic: sar_bias, sar_clkdet, sar_refstring |
| clkdet | 2026-12-26, tree d2d59e2 | schematic: sar_bias, sar_clkdet |
| cmp_noise | 2026-12-26, tree af6313f-dirty | schematic: sar_bias, sar_comp, sg13g2_inv_1, sg13g2_inv_2 |
| phases | 2026-12-26, tree d2d59e2 | schematic: sar_phases, sg13g2_buf_1, sg13g2_inv_1, sg13g2_nand2_1 |
| sampler_ron | 2026-12-26, tree d2d59e2 | schematic: sar_cdac, sar_comp, sar_sampler |
| cmbuf_kick | 2026-12-26, tree d2d59e2 | schematic: sar_cmbuf, sar_refstring |
| tconv | 2026-12-26, tree af6313f-dirty | extracted: sar_refbuf; schematic: sar_atest, sar_bias, sar_cdac, sar_clkdet, sar_cmbuf, sar_comp, sar_ctrl_gates, sar_phases, sar_refstring, sar_sampler, sg13g2_buf_1, sg13g2_buf_8, sg13g2_inv_1, sg13g2_nand2_1 |

The crossings (crossings/crossings.toml):

| crossing | devices | supply | temperature | rppd, MIM, HBT |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | -40 C | worst case |
| ff_hot_lv | fast | 1.08 V | 105 C | best case |
| ss_cold_bcs | slow | 1.08 V | -40 C | best case |
| ff_hot_wcs | fast | 1.32 V | 105 C | worst case |
| ff_cold_hv | fast | 1.32 V | -40 C | best case |

Each cell is the row's judged figure at that crossing; a miss is marked **MISSED** with the conditions of its worst value; a stretch row gates nothing.

| block | bench | row | limit | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | ff_cold_hv |
|---|---|---|---|---|---|---|---|---|
| sar_refbuf | buf_loop | buf_pm | at least 40 deg | 52.39 deg | 49.42 deg | 40.72 deg | 55.67 deg | 49.39 deg |
|  |  | buf_pm_pad | at least 40 deg | 94.38 deg | 98 deg | 89.07 deg | 97.12 deg | 95.52 deg |
|  |  | buf_gm | at least 10 dB | 14.99 dB | 14.99 dB | 17.47 dB | 12.91 dB | 14.01 dB |
|  |  | buf_gm_pad | at least 10 dB | 18.6 dB | 23.04 dB | 21.66 dB | 22.15 dB | 19.05 dB |
|  |  | buf_pm_stretch | at least 50 deg (stretch) | 52.39 deg | **49.42 deg MISSED** at cref=100p | **40.72 deg MISSED** at cref=100p | 55.67 deg | **49.39 deg MISSED** at cref=100p |
|  |  | buf_pm_pad_stretch | at least 50 deg (stretch) | 94.38 deg | 98 deg | 89.07 deg | 97.12 deg | 95.52 deg |
|  |  | buf_pm_stopped_trk_hi | at least 40 deg | 56.15 deg | 53.33 deg | 44.54 deg | 59.43 deg | 53.27 deg |
|  |  | buf_gm_stopped_trk_hi | at least 10 dB | 14.2 dB | 14.23 dB | 15.6 dB | 12.27 dB | 12.2 dB |
|  |  | buf_hold_ng10 | at least -5, at most 5 mV | 1.976 mV | -2.17 mV | 3.698 mV | -3.374 mV | 1.009 mV |
|  |  | buf_pm_centre | at least 45 deg | 52.39 deg | 49.42 deg | **40.72 deg MISSED** at cref=100p | 55.67 deg | 49.39 deg |
|  |  | buf_pm_centre_trk_hi | at least 45 deg | 56.15 deg | 53.33 deg | **44.54 deg MISSED** at cref=100p trk=1 | 59.43 deg | 53.27 deg |
|  |  | buf_gm_centre | at least 12 dB | 14.99 dB | 14.99 dB | 17.47 dB | 12.91 dB | 14.01 dB |
|  |  | buf_gm_centre_trk_hi | at least 12 dB | 14.2 dB | 14.23 dB | 15.6 dB | 12.27 dB | 12.2 dB |
| sar_refbuf | buf_sysoff | buf_sys_offset | at least -1.5, at most 1.5 mV | -1.111 mV | -0.9805 mV | -1.224 mV | -1.011 mV | -0.9077 mV |
| sar_refbuf | buf_step | buf_settle_20p | at most 1 us | 0.1222 us | 0.1383 us | 0.1122 us | 0.1257 us | 0.07675 us |
|  |  | buf_settle_10n | at most 20 us | 9.299 us | **27.04 us MISSED** at cref=10n | 9.685 us | 19.77 us | 9.802 us |
|  |  | buf_iq_step | at least -10, at most 10 % | 0.6019 % | 0.8689 % | 0.4703 % | 1.022 % | 1.06 % |
| sar_bias | bias_start | bias_start | at most 20 us | 0 us | 0 us | 0.3698 us | 0 us | 0 us |
| sar_clkdet | clkdet | clkdet_detect_hi | at least 3, at most 10 us | 6.241 us | 5.37 us | 4.715 us | 6.998 us | 3.917 us |
|  |  | clkdet_detect_lo | at least 3, at most 10 us | 6.106 us | 5.361 us | 4.631 us | 6.971 us | 3.851 us |
|  |  | clkdet_running | at least 100 mV | 143 mV | 250.5 mV | 117.5 mV | 285.3 mV | 125.6 mV |
|  |  | clkdet_release | at most 3 | 2 | 2 | 2 | 2 | 2 |
|  |  | clkdet_release_tracking | at least 0.8 | 0.9698 | 0.9556 | 1 | 0.8523 | 0.8617 |
|  |  | clkdet_current | at most 1 uA | 0.6084 uA | **1.351 uA MISSED** | 0.697 uA | **1.173 uA MISSED** | 0.9113 uA |
| sar_comp | cmp_noise | cmp_noise | at most 0.5 mV | 0.1202 mV | 0.1972 mV | 0.1326 mV | 0.174 mV | 0.1204 mV |
|  |  | cmp_decision | at most 20 ns | 2.087 ns | 1.042 ns | 2.442 ns | 1.004 ns | 1.067 ns |
|  |  | cmp_power | at most 12 uW | 7.253 uW | 8.558 uW | 5.771 uW | 10.32 uW | 8.13 uW |
|  |  | cmp_kick | at most 1.5625 mV | 0.3464 mV | 0.6101 mV | 0.3131 mV | 0.6364 mV | 0.5008 mV |
| sar_phases | phases | phases_order | at least 0.1 ns | 0.61 ns | 0.721 ns | 0.947 ns | 0.544 ns | 0.443 ns |
|  |  | phases_first_dac | at least 62.5 ns | 154.8 ns | 154.6 ns | 153.9 ns | 155 ns | 155.2 ns |
| sar_sampler | sampler_ron | sampler_ron | at most 1 ns | 0.2463 ns | 0.202 ns | 0.6287 ns | 0.1176 ns | 0.1032 ns |
| sar_cmbuf | cmbuf_kick | vcm_follower_kick | at most 2 mV | 0.1246 mV | 0.1534 mV | 0.1189 mV | 0.1632 mV | 0.0835 mV |
|  |  | vcmt_follower_kick | at least -2, at most 2 mV | -0.4393 mV | -0.7714 mV | -0.6109 mV | -0.5875 mV | -0.4517 mV |
| whole converter | tconv | tconv_window | at least 764, at most 771 | 768 | 766 | 768 | 766 | 768 |

Missed: 8 cells, 3 of them on stretch rows. Failed runs: 0.
