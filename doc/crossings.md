# Crossings of the specification's ranges

Run: `make crossings` on 2026-12-25, tree 5ed3009-dirty; schematic; every figure and verdict below is that run's `signoff sim crossings/crossings.toml BENCH --corner C` (written by crossings/run.py).

| crossing | devices | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | -40 C | worst case |
| ff_hot_lv | fast | 1.08 V | 105 C | best case |
| ss_cold_bcs | slow | 1.08 V | -40 C | best case |
| ff_hot_wcs | fast | 1.32 V | 105 C | worst case |

| block | bench | crossing | figures | verdict |
|---|---|---|---|---|
| sar_refbuf | buf_loop | ss_cold_hv | fu=7.6677e+06, pm_deg=70.108, gm_db=14.489, ugf_mhz=7.6677, wall_s=1.341<br>fu=3.3824e+06, pm_deg=48.495, gm_db=28.939, ugf_mhz=3.3824, wall_s=0.891<br>fu=8.3781e+05, pm_deg=62.258, gm_db=48.397, ugf_mhz=0.83781, wall_s=1.098<br>fu=1.0606e+05, pm_deg=85.727, gm_db=60, ugf_mhz=0.10606, wall_s=1.098<br>fu=4.1403e+06, pm_deg=95.044, gm_db=18.144, ugf_mhz=4.1403, wall_s=1.191<br>fu=99063, pm_deg=88.313, gm_db=60, ugf_mhz=0.099063, wall_s=1.703 | MISSED: buf_pm_stretch 48.4951 deg (at least 50) at ss_cold_hv cref=100p; 4 values from 48.495 to 85.727, 1 outside |
| sar_refbuf | buf_loop | ff_hot_lv | fu=7.3413e+06, pm_deg=58.088, gm_db=14.155, ugf_mhz=7.3413, wall_s=1.401<br>fu=3.0725e+06, pm_deg=51.072, gm_db=27.444, ugf_mhz=3.0725, wall_s=1.593<br>fu=5.829e+05, pm_deg=76.551, gm_db=46.858, ugf_mhz=0.5829, wall_s=1.676<br>fu=62897, pm_deg=92.966, gm_db=60, ugf_mhz=0.062897, wall_s=1.493<br>fu=2.0732e+06, pm_deg=116.16, gm_db=22.605, ugf_mhz=2.0732, wall_s=1.404<br>fu=57263, pm_deg=94.325, gm_db=60, ugf_mhz=0.057263, wall_s=1.384 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch |
| sar_refbuf | buf_loop | ss_cold_bcs | fu=8.6262e+06, pm_deg=46.507, gm_db=17.155, ugf_mhz=8.6262, wall_s=1.513<br>fu=3.6257e+06, pm_deg=39.022, gm_db=30.883, ugf_mhz=3.6257, wall_s=1.675<br>fu=8.3675e+05, pm_deg=64.094, gm_db=50.182, ugf_mhz=0.83675, wall_s=0.964<br>fu=98759, pm_deg=86.568, gm_db=60, ugf_mhz=0.098759, wall_s=1.634<br>fu=4.7825e+06, pm_deg=89.55, gm_db=21.474, ugf_mhz=4.7825, wall_s=1.495<br>fu=91158, pm_deg=88.827, gm_db=60, ugf_mhz=0.091158, wall_s=1.556 | MISSED: buf_pm 39.0223 deg (at least 40) at ss_cold_bcs cref=100p; 4 values from 39.022 to 86.568, 1 outside; buf_pm_stretch 39.0223 deg (at least 50) at ss_cold_bcs cref=100p; 4 values from 39.022 to 86.568, 2 outside |
| sar_refbuf | buf_loop | ff_hot_wcs | fu=8.7218e+06, pm_deg=68.809, gm_db=11.69, ugf_mhz=8.7218, wall_s=1.639<br>fu=3.5183e+06, pm_deg=51.269, gm_db=25.473, ugf_mhz=3.5183, wall_s=1.507<br>fu=7.9281e+05, pm_deg=68.542, gm_db=45.851, ugf_mhz=0.79281, wall_s=1.274<br>fu=93467, pm_deg=89.538, gm_db=60, ugf_mhz=0.093467, wall_s=1.263<br>fu=2.4438e+06, pm_deg=109.28, gm_db=21.322, ugf_mhz=2.4438, wall_s=1.276<br>fu=85356, pm_deg=91.086, gm_db=60, ugf_mhz=0.085356, wall_s=1.355 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch |
| sar_refbuf | buf_sysoff | ss_cold_hv | sys_offset_mv=-0.5333, wall_s=0.22 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_lv | sys_offset_mv=1.4293, wall_s=0.13 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ss_cold_bcs | sys_offset_mv=-1.0193, wall_s=0.66 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_wcs | sys_offset_mv=0.78263, wall_s=0.03 | met: buf_sys_offset |
| sar_refbuf | buf_step | ss_cold_hv | iq0=5.3801e-05, vfin_r=0.89985, tl_r=2.1125e-06, vfin_f=0.69999, err_end=3.1165e-07, tl_f=7.1548e-06, iq1=5.3799e-05, vsh=0.85765, vrp=0.85813, ib=1.695e-06, shr=-0.003737, shf=-0.00047886, dmx=0.30043, icmax=0.00012386, icmin=-0.00013799, t_rise_us=0.11246, t_fall_us=0.15481, t_settle_us=0.15481, m10_shift_mv=-0.4788, m10_shift_rise_mv=-3.737, m10_shift_fall_mv=-0.47886, ng10_nb3_max_mv=300.43, m10_iq_ua=6.7785, iq0_ua=53.801, iq_change_ua=-0.00144, iq_change_pct=-0.0026766, isrc_pk_ua=123.86, isnk_pk_ua=137.99, wall_s=6.33<br>iq0=5.3788e-05, vfin_r=0.89984, tl_r=7.5239e-06, vfin_f=0.69999, err_end=0.01397, iq1=0.00021392, vsh=0.68105, vrp=0.85839, ib=1.695e-06, shr=-0.0037355, shf=-0.17732, dmx=0.52676, icmax=0.00048261, icmin=-0.00093815, t_rise_us=5.5239, t_fall_us=80, t_settle_us=80, m10_shift_mv=-177.34, m10_shift_rise_mv=-3.7355, m10_shift_fall_mv=-177.32, ng10_nb3_max_mv=526.76, m10_iq_ua=166.91, iq0_ua=53.788, iq_change_ua=160.13, iq_change_pct=297.71, isrc_pk_ua=482.61, isnk_pk_ua=938.15, wall_s=5.05 | MISSED: buf_settle_20p 80 us (at most 1) at ss_cold_hv cref=10n; 2 values from 0.15481 to 80, 1 outside; buf_settle_10n 80 us (at most 20) at ss_cold_hv cref=10n; 2 values from 0.15481 to 80, 1 outside; buf_iq_step 297.706 % (at least -10, at most 10) at ss_cold_hv cref=10n; 2 values from -0.0026766 to 297.71, 1 outside |
| sar_refbuf | buf_step | ff_hot_lv | iq0=0.00010258, vfin_r=0.90385, tl_r=2.1616e-06, vfin_f=0.70134, err_end=0.0011866, tl_f=7.1095e-06, iq1=0.00010559, vsh=0.77005, vrp=0.78011, ib=3.6081e-06, shr=-0.0044438, shf=-0.010058, dmx=0.31926, icmax=0.00011084, icmin=-0.00014897, t_rise_us=0.16157, t_fall_us=0.10948, t_settle_us=0.16157, m10_shift_mv=-10.057, m10_shift_rise_mv=-4.4438, m10_shift_fall_mv=-10.058, ng10_nb3_max_mv=319.26, m10_iq_ua=17.443, iq0_ua=102.58, iq_change_ua=3.0109, iq_change_pct=2.9351, isrc_pk_ua=110.84, isnk_pk_ua=148.97, wall_s=7.35<br>iq0=0.00010257, vfin_r=0.89381, tl_r=6.767e-05, vfin_f=0.70134, err_end=0.0095076, iq1=0.00013864, vsh=0.69949, vrp=0.78009, ib=3.6081e-06, shr=-0.04681, shf=-0.14297, dmx=0.36564, icmax=0.00017338, icmin=-0.00031522, t_rise_us=65.67, t_fall_us=80, t_settle_us=80, m10_shift_mv=-80.603, m10_shift_rise_mv=-46.81, m10_shift_fall_mv=-142.97, ng10_nb3_max_mv=365.64, m10_iq_ua=50.497, iq0_ua=102.57, iq_change_ua=36.065, iq_change_pct=35.16, isrc_pk_ua=173.38, isnk_pk_ua=315.22, wall_s=6.44 | MISSED: buf_settle_20p 80 us (at most 1) at ff_hot_lv cref=10n; 2 values from 0.16157 to 80, 1 outside; buf_settle_10n 80 us (at most 20) at ff_hot_lv cref=10n; 2 values from 0.16157 to 80, 1 outside; buf_iq_step 35.1604 % (at least -10, at most 10) at ff_hot_lv cref=10n; 2 values from 2.9351 to 35.16, 1 outside |
| sar_refbuf | buf_step | ss_cold_bcs | iq0=5.5837e-05, vfin_r=0.89971, tl_r=2.0821e-06, vfin_f=0.69989, err_end=1.9292e-05, tl_f=7.1628e-06, iq1=5.5889e-05, vsh=0.61509, vrp=0.61584, ib=1.9987e-06, shr=-0.0048128, shf=-0.0007501, dmx=0.40148, icmax=0.00032694, icmin=-0.00023694, t_rise_us=0.082106, t_fall_us=0.16283, t_settle_us=0.16283, m10_shift_mv=-0.7501, m10_shift_rise_mv=-4.8128, m10_shift_fall_mv=-0.7501, ng10_nb3_max_mv=401.48, m10_iq_ua=8.0471, iq0_ua=55.837, iq_change_ua=0.05245, iq_change_pct=0.093935, isrc_pk_ua=326.94, isnk_pk_ua=236.94, wall_s=5.6<br>iq0=5.5826e-05, vfin_r=0.89971, tl_r=7.8971e-06, vfin_f=0.69989, err_end=0.0083351, iq1=0.00012455, vsh=0.50377, vrp=0.61615, ib=1.9987e-06, shr=-0.004815, shf=-0.11233, dmx=0.5116, icmax=0.00045995, icmin=-0.00060795, t_rise_us=5.8971, t_fall_us=80, t_settle_us=80, m10_shift_mv=-112.38, m10_shift_rise_mv=-4.815, m10_shift_fall_mv=-112.33, ng10_nb3_max_mv=511.6, m10_iq_ua=76.718, iq0_ua=55.826, iq_change_ua=68.723, iq_change_pct=123.1, isrc_pk_ua=459.95, isnk_pk_ua=607.95, wall_s=3.96 | MISSED: buf_settle_20p 80 us (at most 1) at ss_cold_bcs cref=10n; 2 values from 0.16283 to 80, 1 outside; buf_settle_10n 80 us (at most 20) at ss_cold_bcs cref=10n; 2 values from 0.16283 to 80, 1 outside; buf_iq_step 123.103 % (at least -10, at most 10) at ss_cold_bcs cref=10n; 2 values from 0.093935 to 123.1, 1 outside |
| sar_refbuf | buf_step | ff_hot_wcs | iq0=9.4631e-05, vfin_r=0.90083, tl_r=2.1161e-06, vfin_f=0.70109, err_end=0.00091692, tl_f=7.153e-06, iq1=9.6774e-05, vsh=1.0199, vrp=1.0275, ib=2.9809e-06, shr=-0.0031679, shf=-0.0075607, dmx=0.31699, icmax=0.00013342, icmin=-0.00014225, t_rise_us=0.11607, t_fall_us=0.15299, t_settle_us=0.15299, m10_shift_mv=-7.56, m10_shift_rise_mv=-3.1679, m10_shift_fall_mv=-7.5606, ng10_nb3_max_mv=316.99, m10_iq_ua=14.066, iq0_ua=94.631, iq_change_ua=2.1422, iq_change_pct=2.2637, isrc_pk_ua=133.42, isnk_pk_ua=142.25, wall_s=5.46<br>iq0=9.4615e-05, vfin_r=0.89923, tl_r=3.0996e-05, vfin_f=0.70109, err_end=0.014939, iq1=0.00017079, vsh=0.89403, vrp=1.0275, ib=2.9809e-06, shr=-0.044434, shf=-0.20871, dmx=0.38096, icmax=0.0001813, icmin=-0.00056555, t_rise_us=28.996, t_fall_us=80, t_settle_us=80, m10_shift_mv=-133.44, m10_shift_rise_mv=-44.434, m10_shift_fall_mv=-208.71, ng10_nb3_max_mv=380.96, m10_iq_ua=88.097, iq0_ua=94.615, iq_change_ua=76.173, iq_change_pct=80.508, isrc_pk_ua=181.3, isnk_pk_ua=565.55, wall_s=5.16 | MISSED: buf_settle_20p 80 us (at most 1) at ff_hot_wcs cref=10n; 2 values from 0.15299 to 80, 1 outside; buf_settle_10n 80 us (at most 20) at ff_hot_wcs cref=10n; 2 values from 0.15299 to 80, 1 outside; buf_iq_step 80.5082 % (at least -10, at most 10) at ff_hot_wcs cref=10n; 2 values from 2.2637 to 80.508, 1 outside |
| sar_bias | bias_start | ss_cold_hv | ifin=1.6938e-06..1.6973e-06, tlast=1.838e-06..8.984e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=1.6938, wall_s=100.18 | met: bias_start |
| sar_bias | bias_start | ff_hot_lv | ifin=3.606e-06..3.6065e-06, tlast=1.8447e-06..8.7698e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=3.6065, wall_s=12.666 | met: bias_start |
| sar_bias | bias_start | ss_cold_bcs | ifin=1.9975e-06..1.9976e-06, tlast=1.8702e-06..9.1345e-05, t_fast_us=0, t_slow_us=0.34463, t_start_us=0.34463, ibias_ua=1.9976, wall_s=7.369 | met: bias_start |
| sar_bias | bias_start | ff_hot_wcs | ifin=2.9797e-06..2.9878e-06, tlast=1.8228e-06..8.6312e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=2.9797, wall_s=59.805 | met: bias_start |
| sar_comp | cmp_noise | ss_cold_hv | tck2=6.7703e-08, tck3=1.302e-07, tdp2=6.8099e-08, tdn2=6.8102e-08, tdp3=1.306e-07, tdn3=1.306e-07, tp2=6.8958e-08, tn3=1.3146e-07, vp2=1.32, vn3=1.32, iavg=-2.9976e-06, t_int_ps=397.56, vn_mv_rms=0.18423, t_dec_ns=1.2549, p_uw=3.9568, cmp_ok=1, wall_s=15.38 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_lv | tck2=6.7701e-08, tck3=1.302e-07, tdp2=6.8011e-08, tdn2=6.8012e-08, tdp3=1.3051e-07, tdn3=1.3051e-07, tp2=6.8547e-08, tn3=1.3105e-07, vp2=1.08, vn3=1.08, iavg=-2.7753e-06, t_int_ps=310.67, vn_mv_rms=0.28507, t_dec_ns=0.8463, p_uw=2.9973, cmp_ok=1, wall_s=16.48 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ss_cold_bcs | tck2=6.7743e-08, tck3=1.3024e-07, tdp2=6.8229e-08, tdn2=6.8234e-08, tdp3=1.3073e-07, tdn3=1.3073e-07, tp2=6.9343e-08, tn3=1.3184e-07, vp2=1.08, vn3=1.08, iavg=-2.2972e-06, t_int_ps=488, vn_mv_rms=0.18016, t_dec_ns=1.5996, p_uw=2.481, cmp_ok=1, wall_s=20.68 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_wcs | tck2=6.7678e-08, tck3=1.3018e-07, tdp2=6.7953e-08, tdn2=6.7954e-08, tdp3=1.3045e-07, tdn3=1.3045e-07, tp2=6.843e-08, tn3=1.3093e-07, vp2=1.32, vn3=1.32, iavg=-3.5269e-06, t_int_ps=276.25, vn_mv_rms=0.28763, t_dec_ns=0.75201, p_uw=4.6555, cmp_ok=1, wall_s=19.79 | met: cmp_noise, cmp_decision, cmp_power |
| sar_phases | phases | ss_cold_hv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5638e-06, t_cm=2.5645e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3141e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.61, gap_in_cm_ns=0.713, min_gap_ns=0.61, first_dac_gap_ns=154.79, track_gap_ns=0.736, clkc_high_ns=31.24, smp_to_top_ns=0.118, wall_s=66.25 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_lv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5639e-06, t_cm=2.5647e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3143e-06, t_ck1=2.6878e-06, t_ck2=2.719e-06, gap_top_in_ns=0.721, gap_in_cm_ns=0.808, min_gap_ns=0.721, first_dac_gap_ns=154.58, track_gap_ns=0.852, clkc_high_ns=31.228, smp_to_top_ns=0.125, wall_s=47.91 | met: phases_order, phases_first_dac |
| sar_phases | phases | ss_cold_bcs | t_smp=2.5631e-06, t_top=2.5633e-06, t_in=2.5643e-06, t_cm=2.5654e-06, t_en=2.7193e-06, t_cmf=2.3137e-06, t_inr=2.3149e-06, t_ck1=2.6878e-06, t_ck2=2.7191e-06, gap_top_in_ns=0.947, gap_in_cm_ns=1.144, min_gap_ns=0.947, first_dac_gap_ns=153.94, track_gap_ns=1.178, clkc_high_ns=31.223, smp_to_top_ns=0.196, wall_s=38.21 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_wcs | t_smp=2.563e-06, t_top=2.5631e-06, t_in=2.5636e-06, t_cm=2.5642e-06, t_en=2.7192e-06, t_cmf=2.3133e-06, t_inr=2.3139e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.544, gap_in_cm_ns=0.602, min_gap_ns=0.544, first_dac_gap_ns=155, track_gap_ns=0.635, clkc_high_ns=31.235, smp_to_top_ns=0.09, wall_s=36.84 | met: phases_order, phases_first_dac |
| sar_sampler | sampler_ron | ss_cold_hv | ctot_pf=1.9322, ron_tg_min=32.792, ron_tg_max=92.624, ron_path_min=66.075, ron_path_max=193.5, dron_tg_ohm=59.831, dron_path_ohm=127.42, ctot_dron_tg_ns=0.11561, ctot_dron_ns=0.2462, wall_s=2.35 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_lv | ctot_pf=1.9875, ron_tg_min=67.784, ron_tg_max=116.1, ron_path_min=136.06, ron_path_max=237.36, dron_tg_ohm=48.313, dron_path_ohm=101.3, ctot_dron_tg_ns=0.096021, ctot_dron_ns=0.20133, wall_s=4.33 | met: sampler_ron |
| sar_sampler | sampler_ron | ss_cold_bcs | ctot_pf=1.6991, ron_tg_min=39.072, ron_tg_max=203.9, ron_path_min=79.431, ron_path_max=449.37, dron_tg_ohm=164.82, dron_path_ohm=369.94, ctot_dron_tg_ns=0.28006, ctot_dron_ns=0.62858, wall_s=4.86 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_wcs | ctot_pf=2.1457, ron_tg_min=57.778, ron_tg_max=84.302, ron_path_min=115.89, ron_path_max=170.47, dron_tg_ohm=26.524, dron_path_ohm=54.577, ctot_dron_tg_ns=0.056914, ctot_dron_ns=0.11711, wall_s=4.48 | met: sampler_ron |
| whole converter | tconv | ss_cold_hv | tdone=2.0736e-06, b9=1.32, b8=1.32, b7=2.8006e-09, b6=2.8006e-09, b5=2.8006e-09, b4=2.8006e-09, b3=2.8006e-09, b2=2.8006e-09, b1=2.8006e-09, b0=2.8006e-09, code=768, wall_s=204.27 | met: tconv_window |
| whole converter | tconv | ff_hot_lv | tdone=2.0735e-06, b9=1.08, b8=9.4457e-06, b7=1.08, b6=1.08, b5=1.08, b4=1.08, b3=1.08, b2=1.08, b1=1.08, b0=9.4457e-06, code=766, wall_s=149.76 | met: tconv_window |
| whole converter | tconv | ss_cold_bcs | tdone=2.0738e-06, b9=1.08, b8=1.08, b7=1.1593e-09, b6=1.1593e-09, b5=1.1593e-09, b4=1.1593e-09, b3=1.1593e-09, b2=1.1593e-09, b1=1.1593e-09, b0=1.1593e-09, code=768, wall_s=180.73 | met: tconv_window |
| whole converter | tconv | ff_hot_wcs | tdone=2.0734e-06, b9=1.32, b8=9.0391e-06, b7=1.32, b6=1.32, b5=1.32, b4=1.32, b3=1.32, b2=1.32, b1=1.32, b0=9.0391e-06, code=766, wall_s=175.53 | met: tconv_window |
