# Crossings of the specification's ranges

Run: `make crossings` on 2026-12-26, tree 2e3c06d-dirty; the reference buffer's extracted core in every bench that holds it, every other block its schematic; every figure and verdict below is that run's `signoff sim crossings/crossings.toml BENCH --corner C` (written by crossings/run.py).

| crossing | devices | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | -40 C | worst case |
| ff_hot_lv | fast | 1.08 V | 105 C | best case |
| ss_cold_bcs | slow | 1.08 V | -40 C | best case |
| ff_hot_wcs | fast | 1.32 V | 105 C | worst case |

| block | bench | crossing | figures | verdict |
|---|---|---|---|---|
| sar_refbuf | buf_loop | ss_cold_hv | fu=1.1249e+07, pm_deg=81.659, gm_db=7.9504, ugf_mhz=11.249, wall_s=1.021<br>fu=4.6227e+06, pm_deg=51.87, gm_db=21.974, ugf_mhz=4.6227, wall_s=1.01<br>fu=1.2804e+06, pm_deg=52.085, gm_db=41.807, ugf_mhz=1.2804, wall_s=0.969<br>fu=1.9895e+05, pm_deg=81.291, gm_db=60, ugf_mhz=0.19895, wall_s=0.982<br>fu=5.6941e+06, pm_deg=96.761, gm_db=12.403, ugf_mhz=5.6941, wall_s=1.04<br>fu=1.9062e+05, pm_deg=84.307, gm_db=60, ugf_mhz=0.19062, wall_s=1.029 | MISSED: buf_gm 7.95037 dB (at least 10) at ss_cold_hv cref=20p; 4 values from 7.9504 to 60, 1 outside |
| sar_refbuf | buf_loop | ff_hot_lv | fu=7.4471e+06, pm_deg=55.018, gm_db=13.688, ugf_mhz=7.4471, wall_s=0.743<br>fu=3.1047e+06, pm_deg=48.523, gm_db=26.905, ugf_mhz=3.1047, wall_s=0.561<br>fu=6.092e+05, pm_deg=74.469, gm_db=46.301, ugf_mhz=0.6092, wall_s=0.65<br>fu=66738, pm_deg=90.347, gm_db=60, ugf_mhz=0.066738, wall_s=0.588<br>fu=2.1242e+06, pm_deg=113.83, gm_db=22.178, ugf_mhz=2.1242, wall_s=0.834<br>fu=60846, pm_deg=91.544, gm_db=60, ugf_mhz=0.060846, wall_s=0.934 | MISSED: buf_pm_stretch 48.5227 deg (at least 50) at ff_hot_lv cref=100p; 4 values from 48.523 to 90.347, 1 outside |
| sar_refbuf | buf_loop | ss_cold_bcs | fu=9.0258e+06, pm_deg=45.822, gm_db=15.698, ugf_mhz=9.0258, wall_s=2.059<br>fu=3.8022e+06, pm_deg=36.749, gm_db=29.5, ugf_mhz=3.8022, wall_s=2.326<br>fu=9.3444e+05, pm_deg=59.158, gm_db=48.821, ugf_mhz=0.93444, wall_s=2.127<br>fu=1.1677e+05, pm_deg=85.448, gm_db=60, ugf_mhz=0.11677, wall_s=2.245<br>fu=5.0223e+06, pm_deg=87.495, gm_db=21.076, ugf_mhz=5.0223, wall_s=1.005<br>fu=1.0802e+05, pm_deg=88.001, gm_db=60, ugf_mhz=0.10802, wall_s=1.017 | MISSED: buf_pm 36.7487 deg (at least 40) at ss_cold_bcs cref=100p; 4 values from 36.749 to 85.448, 1 outside; buf_pm_stretch 36.7487 deg (at least 50) at ss_cold_bcs cref=100p; 4 values from 36.749 to 85.448, 2 outside |
| sar_refbuf | buf_loop | ff_hot_wcs | fu=8.8437e+06, pm_deg=68.007, gm_db=10.796, ugf_mhz=8.8437, wall_s=0.746<br>fu=3.5215e+06, pm_deg=51.148, gm_db=24.678, ugf_mhz=3.5215, wall_s=0.632<br>fu=7.9275e+05, pm_deg=68.276, gm_db=45.073, ugf_mhz=0.79275, wall_s=0.897<br>fu=93866, pm_deg=88.237, gm_db=60, ugf_mhz=0.093866, wall_s=0.78<br>fu=2.4367e+06, pm_deg=109.12, gm_db=20.555, ugf_mhz=2.4367, wall_s=0.724<br>fu=85763, pm_deg=89.674, gm_db=60, ugf_mhz=0.085763, wall_s=0.687 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch |
| sar_refbuf | buf_sysoff | ss_cold_hv | sys_offset_mv=2.099, wall_s=0.3 | MISSED: buf_sys_offset 2.09904 mV (at least -1.5, at most 1.5) at ss_cold_hv |
| sar_refbuf | buf_sysoff | ff_hot_lv | sys_offset_mv=1.3583, wall_s=0.07 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ss_cold_bcs | sys_offset_mv=-0.46314, wall_s=0.2 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_wcs | sys_offset_mv=0.84104, wall_s=0.08 | met: buf_sys_offset |
| sar_refbuf | buf_step | ss_cold_hv | iq0=5.7402e-05, vfin_r=0.90012, tl_r=2.1166e-06, vfin_f=0.7, err_end=0.00028481, tl_f=7.1571e-06, iq1=5.8163e-05, vsh=0.85437, vrp=0.8583, ib=1.695e-06, shr=-0.007115, shf=-0.0039299, dmx=0.41514, icmax=0.00012954, icmin=-0.00012673, t_rise_us=0.11655, t_fall_us=0.15715, t_settle_us=0.15715, m10_shift_mv=-3.93, m10_shift_rise_mv=-7.115, m10_shift_fall_mv=-3.9299, ng10_nb3_max_mv=415.14, m10_iq_ua=7.5417, iq0_ua=57.401, iq_change_ua=0.76176, iq_change_pct=1.3271, isrc_pk_ua=129.54, isnk_pk_ua=126.73, wall_s=6.2<br>iq0=5.7985e-05, vfin_r=0.90015, tl_r=7.2462e-06, vfin_f=0.70003, err_end=0.00024751, tl_f=9.0198e-05, iq1=5.8187e-05, vsh=0.85431, vrp=0.85831, ib=1.695e-06, shr=-0.0077182, shf=-0.003991, dmx=0.53761, icmax=0.00050586, icmin=-0.00095599, t_rise_us=5.2462, t_fall_us=8.1977, t_settle_us=8.1977, m10_shift_mv=-4.0008, m10_shift_rise_mv=-7.7182, m10_shift_fall_mv=-3.991, ng10_nb3_max_mv=537.61, m10_iq_ua=6.982, iq0_ua=57.985, iq_change_ua=0.20206, iq_change_pct=0.34847, isrc_pk_ua=505.86, isnk_pk_ua=955.99, wall_s=16.75 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_lv | iq0=0.00010928, vfin_r=0.9046, tl_r=2.1612e-06, vfin_f=0.70133, err_end=0.00051656, tl_f=7.1681e-06, iq1=0.00011054, vsh=0.77576, vrp=0.78012, ib=3.6081e-06, shr=-0.0069426, shf=-0.0043565, dmx=0.36034, icmax=0.00011305, icmin=-0.00012866, t_rise_us=0.16117, t_fall_us=0.16815, t_settle_us=0.16815, m10_shift_mv=-4.356, m10_shift_rise_mv=-6.9425, m10_shift_fall_mv=-4.3565, ng10_nb3_max_mv=360.34, m10_iq_ua=15.692, iq0_ua=109.28, iq_change_ua=1.2594, iq_change_pct=1.1524, isrc_pk_ua=113.05, isnk_pk_ua=128.66, wall_s=5.3<br>iq0=0.00010953, vfin_r=0.90464, tl_r=3.3121e-05, vfin_f=0.70135, err_end=0.00014576, tl_f=9.5575e-05, iq1=0.0001097, vsh=0.77866, vrp=0.78012, ib=3.6081e-06, shr=-0.049855, shf=-0.0009709, dmx=0.39197, icmax=0.00017723, icmin=-0.00032451, t_rise_us=31.121, t_fall_us=13.575, t_settle_us=31.121, m10_shift_mv=-1.4593, m10_shift_rise_mv=-49.855, m10_shift_fall_mv=-0.9709, ng10_nb3_max_mv=391.96, m10_iq_ua=14.602, iq0_ua=109.53, iq_change_ua=0.1699, iq_change_pct=0.15511, isrc_pk_ua=177.23, isnk_pk_ua=324.51, wall_s=13.51 | MISSED: buf_settle_10n 31.1211 us (at most 20) at ff_hot_lv cref=10n |
| sar_refbuf | buf_step | ss_cold_bcs | iq0=6.0012e-05, vfin_r=0.9001, tl_r=2.0834e-06, vfin_f=0.70005, err_end=0.00028011, tl_f=7.1654e-06, iq1=6.0865e-05, vsh=0.61004, vrp=0.61584, ib=1.9987e-06, shr=-0.00971, shf=-0.0058049, dmx=0.46853, icmax=0.00023944, icmin=-0.00020548, t_rise_us=0.083434, t_fall_us=0.16537, t_settle_us=0.16537, m10_shift_mv=-5.8049, m10_shift_rise_mv=-9.71, m10_shift_fall_mv=-5.8049, ng10_nb3_max_mv=468.53, m10_iq_ua=8.8475, iq0_ua=60.013, iq_change_ua=0.85283, iq_change_pct=1.4211, isrc_pk_ua=239.44, isnk_pk_ua=205.48, wall_s=5.91<br>iq0=6.0448e-05, vfin_r=0.90013, tl_r=7.485e-06, vfin_f=0.69997, err_end=0.00031806, tl_f=9.1034e-05, iq1=6.0779e-05, vsh=0.61037, vrp=0.61585, ib=1.9987e-06, shr=-0.01037, shf=-0.0055986, dmx=0.53349, icmax=0.00048546, icmin=-0.00061119, t_rise_us=5.485, t_fall_us=9.0339, t_settle_us=9.0339, m10_shift_mv=-5.4774, m10_shift_rise_mv=-10.37, m10_shift_fall_mv=-5.5986, ng10_nb3_max_mv=533.49, m10_iq_ua=8.3253, iq0_ua=60.448, iq_change_ua=0.33064, iq_change_pct=0.54698, isrc_pk_ua=485.46, isnk_pk_ua=611.19, wall_s=16.68 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_wcs | iq0=0.00010075, vfin_r=0.901, tl_r=2.1226e-06, vfin_f=0.70109, err_end=0.00039441, tl_f=7.1578e-06, iq1=0.00010163, vsh=1.0243, vrp=1.0275, ib=2.9809e-06, shr=-0.0048491, shf=-0.0032117, dmx=0.36423, icmax=0.00013539, icmin=-0.00012153, t_rise_us=0.12257, t_fall_us=0.15784, t_settle_us=0.15784, m10_shift_mv=-3.211, m10_shift_rise_mv=-4.8491, m10_shift_fall_mv=-3.2117, ng10_nb3_max_mv=364.23, m10_iq_ua=12.808, iq0_ua=100.75, iq_change_ua=0.8844, iq_change_pct=0.87782, isrc_pk_ua=135.39, isnk_pk_ua=121.53, wall_s=5.87<br>iq0=0.00010092, vfin_r=0.901, tl_r=1.9119e-05, vfin_f=0.7011, err_end=8.4281e-05, tl_f=9.4044e-05, iq1=0.000101, vsh=1.0266, vrp=1.0275, ib=2.9809e-06, shr=-0.0089394, shf=-0.00038667, dmx=0.43143, icmax=0.00018373, icmin=-0.0005662, t_rise_us=17.119, t_fall_us=12.043, t_settle_us=17.119, m10_shift_mv=-0.879, m10_shift_rise_mv=-8.9394, m10_shift_fall_mv=-0.38667, ng10_nb3_max_mv=431.43, m10_iq_ua=12.004, iq0_ua=100.92, iq_change_ua=0.0806, iq_change_pct=0.079868, isrc_pk_ua=183.73, isnk_pk_ua=566.2, wall_s=16.06 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_bias | bias_start | ss_cold_hv | ifin=1.6937e-06..1.6948e-06, tlast=1.8354e-06..8.9839e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=1.6937, wall_s=70.969 | met: bias_start |
| sar_bias | bias_start | ff_hot_lv | ifin=3.6057e-06..3.6062e-06, tlast=1.8445e-06..8.7691e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=3.6062, wall_s=8.376 | met: bias_start |
| sar_bias | bias_start | ss_cold_bcs | ifin=1.9975e-06..1.9976e-06, tlast=1.871e-06..9.1344e-05, t_fast_us=0, t_slow_us=0.34405, t_start_us=0.34405, ibias_ua=1.9976, wall_s=8.133 | met: bias_start |
| sar_bias | bias_start | ff_hot_wcs | ifin=2.9745e-06..2.9793e-06, tlast=1.8121e-06..8.6303e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=2.9793, wall_s=67.166 | met: bias_start |
| sar_comp | cmp_noise | ss_cold_hv | tck2=6.7703e-08, tck3=1.302e-07, tdp2=6.8099e-08, tdn2=6.8102e-08, tdp3=1.306e-07, tdn3=1.306e-07, tp2=6.8958e-08, tn3=1.3146e-07, vp2=1.32, vn3=1.32, iavg=-2.9976e-06, t_int_ps=397.56, vn_mv_rms=0.18423, t_dec_ns=1.2549, p_uw=3.9568, cmp_ok=1, wall_s=9.82 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_lv | tck2=6.7701e-08, tck3=1.302e-07, tdp2=6.8011e-08, tdn2=6.8012e-08, tdp3=1.3051e-07, tdn3=1.3051e-07, tp2=6.8547e-08, tn3=1.3105e-07, vp2=1.08, vn3=1.08, iavg=-2.7753e-06, t_int_ps=310.67, vn_mv_rms=0.28507, t_dec_ns=0.8463, p_uw=2.9973, cmp_ok=1, wall_s=10.15 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ss_cold_bcs | tck2=6.7743e-08, tck3=1.3024e-07, tdp2=6.8229e-08, tdn2=6.8234e-08, tdp3=1.3073e-07, tdn3=1.3073e-07, tp2=6.9343e-08, tn3=1.3184e-07, vp2=1.08, vn3=1.08, iavg=-2.2972e-06, t_int_ps=488, vn_mv_rms=0.18016, t_dec_ns=1.5996, p_uw=2.481, cmp_ok=1, wall_s=10.74 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_wcs | tck2=6.7678e-08, tck3=1.3018e-07, tdp2=6.7953e-08, tdn2=6.7954e-08, tdp3=1.3045e-07, tdn3=1.3045e-07, tp2=6.843e-08, tn3=1.3093e-07, vp2=1.32, vn3=1.32, iavg=-3.5269e-06, t_int_ps=276.25, vn_mv_rms=0.28763, t_dec_ns=0.75201, p_uw=4.6555, cmp_ok=1, wall_s=11.17 | met: cmp_noise, cmp_decision, cmp_power |
| sar_phases | phases | ss_cold_hv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5638e-06, t_cm=2.5645e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3141e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.61, gap_in_cm_ns=0.713, min_gap_ns=0.61, first_dac_gap_ns=154.79, track_gap_ns=0.736, clkc_high_ns=31.24, smp_to_top_ns=0.118, wall_s=36.13 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_lv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5639e-06, t_cm=2.5647e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3143e-06, t_ck1=2.6878e-06, t_ck2=2.719e-06, gap_top_in_ns=0.721, gap_in_cm_ns=0.808, min_gap_ns=0.721, first_dac_gap_ns=154.58, track_gap_ns=0.852, clkc_high_ns=31.228, smp_to_top_ns=0.125, wall_s=33.92 | met: phases_order, phases_first_dac |
| sar_phases | phases | ss_cold_bcs | t_smp=2.5631e-06, t_top=2.5633e-06, t_in=2.5643e-06, t_cm=2.5654e-06, t_en=2.7193e-06, t_cmf=2.3137e-06, t_inr=2.3149e-06, t_ck1=2.6878e-06, t_ck2=2.7191e-06, gap_top_in_ns=0.947, gap_in_cm_ns=1.144, min_gap_ns=0.947, first_dac_gap_ns=153.94, track_gap_ns=1.178, clkc_high_ns=31.223, smp_to_top_ns=0.196, wall_s=32.77 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_wcs | t_smp=2.563e-06, t_top=2.5631e-06, t_in=2.5636e-06, t_cm=2.5642e-06, t_en=2.7192e-06, t_cmf=2.3133e-06, t_inr=2.3139e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.544, gap_in_cm_ns=0.602, min_gap_ns=0.544, first_dac_gap_ns=155, track_gap_ns=0.635, clkc_high_ns=31.235, smp_to_top_ns=0.09, wall_s=32.96 | met: phases_order, phases_first_dac |
| sar_sampler | sampler_ron | ss_cold_hv | ctot_pf=1.9326, ron_tg_min=32.792, ron_tg_max=92.624, ron_path_min=66.075, ron_path_max=193.5, dron_tg_ohm=59.831, dron_path_ohm=127.42, ctot_dron_tg_ns=0.11563, ctot_dron_ns=0.24626, wall_s=1.62 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_lv | ctot_pf=1.9879, ron_tg_min=67.48, ron_tg_max=116.1, ron_path_min=135.76, ron_path_max=237.36, dron_tg_ohm=48.618, dron_path_ohm=101.6, ctot_dron_tg_ns=0.096649, ctot_dron_ns=0.20198, wall_s=2.38 | met: sampler_ron |
| sar_sampler | sampler_ron | ss_cold_bcs | ctot_pf=1.6995, ron_tg_min=39.072, ron_tg_max=203.9, ron_path_min=79.431, ron_path_max=449.37, dron_tg_ohm=164.82, dron_path_ohm=369.94, ctot_dron_tg_ns=0.28013, ctot_dron_ns=0.62873, wall_s=2.12 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_wcs | ctot_pf=2.1462, ron_tg_min=57.555, ron_tg_max=84.302, ron_path_min=115.67, ron_path_max=170.47, dron_tg_ohm=26.748, dron_path_ohm=54.799, ctot_dron_tg_ns=0.057406, ctot_dron_ns=0.11761, wall_s=2.14 | met: sampler_ron |
| sar_cmbuf | cmbuf_kick | ss_cold_hv | v0=0.40055, vlk=0.39953, pk=0.41768, vs=0.40053..0.40067, vt0=0.54062, vtpk=0.57055, vtmin=0.54012, vts=0.54018, vsm=0.40078, vb=0.40057, smx=0.40254, sfin=0.40254, t90=5.2377e-06, vcmt_off_mv=0.6175, vcmt_pk_mv=29.93, vcmt_min_mv=-0.4995, vcmt_samp_dev_mv=-0.4393, vcm_off_mv=0.5454, kick_pk_mv=17.133, strobe_dev_mv=0.1246, samp_dev_mv=0.2334, leak_dev_mv=-1.0113, step_ovs_pct=0, step_t90_ns=737.74 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_lv | v0=0.39977, vlk=0.39863, pk=0.42064, vs=0.39964..0.39993, vt0=0.5399, vtpk=0.57438, vtmin=0.539, vts=0.53912, vsm=0.40007, vb=0.39979, smx=0.40177, sfin=0.40177, t90=5.103e-06, vcmt_off_mv=-0.1037, vcmt_pk_mv=34.488, vcmt_min_mv=-0.8923, vcmt_samp_dev_mv=-0.7714, vcm_off_mv=-0.2255, kick_pk_mv=20.867, strobe_dev_mv=0.1534, samp_dev_mv=0.2918, leak_dev_mv=-1.1422, step_ovs_pct=0, step_t90_ns=603.02 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ss_cold_bcs | v0=0.40056, vlk=0.39972, pk=0.42155, vs=0.40048..0.40068, vt0=0.5409, vtpk=0.57389, vtmin=0.54018, vts=0.54028, vsm=0.40079, vb=0.40057, smx=0.40256, sfin=0.40256, t90=5.033e-06, vcmt_off_mv=0.8954, vcmt_pk_mv=32.997, vcmt_min_mv=-0.7146, vcmt_samp_dev_mv=-0.6109, vcm_off_mv=0.5584, kick_pk_mv=20.996, strobe_dev_mv=0.1189, samp_dev_mv=0.2315, leak_dev_mv=-0.8392, step_ovs_pct=0.0050304, step_t90_ns=532.99 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_wcs | v0=0.39979, vlk=0.39839, pk=0.41664, vs=0.39975..0.39995, vt0=0.53985, vtpk=0.57236, vtmin=0.5392, vts=0.53926, vsm=0.40009, vb=0.39983, smx=0.40179, sfin=0.40179, t90=5.3679e-06, vcmt_off_mv=-0.1493, vcmt_pk_mv=32.511, vcmt_min_mv=-0.6491, vcmt_samp_dev_mv=-0.5875, vcm_off_mv=-0.2086, kick_pk_mv=16.851, strobe_dev_mv=0.1632, samp_dev_mv=0.2987, leak_dev_mv=-1.3985, step_ovs_pct=0, step_t90_ns=867.93 | met: vcm_follower_kick, vcmt_follower_kick |
| whole converter | tconv | ss_cold_hv | tdone=2.0736e-06, b9=1.32, b8=1.32, b7=2.8006e-09, b6=2.8006e-09, b5=2.8006e-09, b4=2.8006e-09, b3=2.8006e-09, b2=2.8006e-09, b1=2.8006e-09, b0=2.8006e-09, code=768, wall_s=137.17 | met: tconv_window |
| whole converter | tconv | ff_hot_lv | tdone=2.0735e-06, b9=1.08, b8=9.4457e-06, b7=1.08, b6=1.08, b5=1.08, b4=1.08, b3=1.08, b2=1.08, b1=9.4457e-06, b0=1.08, code=765, wall_s=134.72 | met: tconv_window |
| whole converter | tconv | ss_cold_bcs | tdone=2.0738e-06, b9=1.08, b8=1.08, b7=1.1593e-09, b6=1.1593e-09, b5=1.1593e-09, b4=1.1593e-09, b3=1.1593e-09, b2=1.1593e-09, b1=1.1593e-09, b0=1.1593e-09, code=768, wall_s=137.54 | met: tconv_window |
| whole converter | tconv | ff_hot_wcs | tdone=2.0734e-06, b9=1.32, b8=9.0391e-06, b7=1.32, b6=1.32, b5=1.32, b4=1.32, b3=1.32, b2=1.32, b1=1.32, b0=9.0391e-06, code=766, wall_s=136.56 | met: tconv_window |
