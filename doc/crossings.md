# Crossings of the specification's ranges

Run: `make crossings` on 2026-12-25, tree 563b200-dirty; schematic; every figure and verdict below is that run's `signoff sim crossings/crossings.toml BENCH --corner C` (written by crossings/run.py).

| crossing | devices | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | -40 C | worst case |
| ff_hot_lv | fast | 1.08 V | 105 C | best case |
| ss_cold_bcs | slow | 1.08 V | -40 C | best case |
| ff_hot_wcs | fast | 1.32 V | 105 C | worst case |

| block | bench | crossing | figures | verdict |
|---|---|---|---|---|
| sar_refbuf | buf_loop | ss_cold_hv | fu=1.0693e+07, pm_deg=81.584, gm_db=8.2091, ugf_mhz=10.693, wall_s=2.826<br>fu=4.5393e+06, pm_deg=51.324, gm_db=23.103, ugf_mhz=4.5393, wall_s=3.198<br>fu=1.2585e+06, pm_deg=52.093, gm_db=42.873, ugf_mhz=1.2585, wall_s=3.204<br>fu=1.9455e+05, pm_deg=81.407, gm_db=60, ugf_mhz=0.19455, wall_s=2.514<br>fu=5.623e+06, pm_deg=96.383, gm_db=12.477, ugf_mhz=5.623, wall_s=1.618<br>fu=1.8637e+05, pm_deg=84.424, gm_db=60, ugf_mhz=0.18637, wall_s=1.186 | MISSED: buf_gm 8.20908 dB (at least 10) at ss_cold_hv cref=20p; 4 values from 8.2091 to 60, 1 outside |
| sar_refbuf | buf_loop | ff_hot_lv | fu=7.3378e+06, pm_deg=57.587, gm_db=14.258, ugf_mhz=7.3378, wall_s=0.932<br>fu=3.0747e+06, pm_deg=50.474, gm_db=26.706, ugf_mhz=3.0747, wall_s=1.088<br>fu=5.889e+05, pm_deg=75.87, gm_db=46.125, ugf_mhz=0.5889, wall_s=1.168<br>fu=64033, pm_deg=90.708, gm_db=60, ugf_mhz=0.064033, wall_s=1.094<br>fu=2.078e+06, pm_deg=115.52, gm_db=21.754, ugf_mhz=2.078, wall_s=0.824<br>fu=58350, pm_deg=91.872, gm_db=60, ugf_mhz=0.05835, wall_s=0.938 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch |
| sar_refbuf | buf_loop | ss_cold_bcs | fu=9.2582e+06, pm_deg=46.966, gm_db=16.068, ugf_mhz=9.2582, wall_s=1.146<br>fu=3.8818e+06, pm_deg=37.786, gm_db=29.041, ugf_mhz=3.8818, wall_s=1.109<br>fu=9.3864e+05, pm_deg=60.595, gm_db=49.218, ugf_mhz=0.93864, wall_s=1.024<br>fu=1.1543e+05, pm_deg=85.782, gm_db=60, ugf_mhz=0.11543, wall_s=1.737<br>fu=5.2225e+06, pm_deg=87.748, gm_db=20.417, ugf_mhz=5.2225, wall_s=1.181<br>fu=1.0729e+05, pm_deg=88.281, gm_db=60, ugf_mhz=0.10729, wall_s=0.921 | MISSED: buf_pm 37.786 deg (at least 40) at ss_cold_bcs cref=100p; 4 values from 37.786 to 85.782, 1 outside; buf_pm_stretch 37.786 deg (at least 50) at ss_cold_bcs cref=100p; 4 values from 37.786 to 85.782, 2 outside |
| sar_refbuf | buf_loop | ff_hot_wcs | fu=8.7654e+06, pm_deg=68.481, gm_db=11.697, ugf_mhz=8.7654, wall_s=1.044<br>fu=3.5331e+06, pm_deg=50.79, gm_db=25.478, ugf_mhz=3.5331, wall_s=0.804<br>fu=8.0455e+05, pm_deg=67.693, gm_db=45.857, ugf_mhz=0.80456, wall_s=0.923<br>fu=95638, pm_deg=88.155, gm_db=60, ugf_mhz=0.095638, wall_s=0.733<br>fu=2.4594e+06, pm_deg=108.69, gm_db=21.343, ugf_mhz=2.4594, wall_s=0.946<br>fu=87384, pm_deg=89.618, gm_db=60, ugf_mhz=0.087385, wall_s=1.011 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch |
| sar_refbuf | buf_sysoff | ss_cold_hv | sys_offset_mv=1.9024, wall_s=0.19 | MISSED: buf_sys_offset 1.90242 mV (at least -1.5, at most 1.5) at ss_cold_hv |
| sar_refbuf | buf_sysoff | ff_hot_lv | sys_offset_mv=1.4532, wall_s=0.12 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ss_cold_bcs | sys_offset_mv=-0.54326, wall_s=0.22 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_wcs | sys_offset_mv=0.87054, wall_s=0.14 | met: buf_sys_offset |
| sar_refbuf | buf_step | ss_cold_hv | iq0=5.7387e-05, vfin_r=0.90012, tl_r=2.1146e-06, vfin_f=0.70001, err_end=0.00026482, tl_f=7.1575e-06, iq1=5.8088e-05, vsh=0.85457, vrp=0.85848, ib=1.695e-06, shr=-0.0072904, shf=-0.0039123, dmx=0.31021, icmax=0.00012354, icmin=-0.00013688, t_rise_us=0.11459, t_fall_us=0.15752, t_settle_us=0.15752, m10_shift_mv=-3.9123, m10_shift_rise_mv=-7.2904, m10_shift_fall_mv=-3.9123, ng10_nb3_max_mv=310.21, m10_iq_ua=7.4816, iq0_ua=57.386, iq_change_ua=0.70171, iq_change_pct=1.2228, isrc_pk_ua=123.54, isnk_pk_ua=136.88, wall_s=6.66<br>iq0=5.7942e-05, vfin_r=0.90015, tl_r=6.9978e-06, vfin_f=0.70003, err_end=0.00023675, tl_f=8.9413e-05, iq1=5.8151e-05, vsh=0.85437, vrp=0.85848, ib=1.695e-06, shr=-0.0078615, shf=-0.0041241, dmx=0.52631, icmax=0.00052046, icmin=-0.00094443, t_rise_us=4.9977, t_fall_us=7.4135, t_settle_us=7.4135, m10_shift_mv=-4.1172, m10_shift_rise_mv=-7.8615, m10_shift_fall_mv=-4.1241, ng10_nb3_max_mv=526.31, m10_iq_ua=6.9885, iq0_ua=57.942, iq_change_ua=0.20856, iq_change_pct=0.35995, isrc_pk_ua=520.46, isnk_pk_ua=944.43, wall_s=16.69 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_lv | iq0=0.00010928, vfin_r=0.90503, tl_r=2.1821e-06, vfin_f=0.70134, err_end=0.00036601, tl_f=7.1113e-06, iq1=0.00011016, vsh=0.77706, vrp=0.78012, ib=3.6081e-06, shr=-0.0071219, shf=-0.0030592, dmx=0.32679, icmax=0.00011291, icmin=-0.00014668, t_rise_us=0.18207, t_fall_us=0.11131, t_settle_us=0.18207, m10_shift_mv=-3.0588, m10_shift_rise_mv=-7.1219, m10_shift_fall_mv=-3.0592, ng10_nb3_max_mv=326.79, m10_iq_ua=15.313, iq0_ua=109.28, iq_change_ua=0.8805, iq_change_pct=0.80573, isrc_pk_ua=112.91, isnk_pk_ua=146.68, wall_s=4.82<br>iq0=0.00010953, vfin_r=0.90506, tl_r=3.3814e-05, vfin_f=0.70136, err_end=0.00014911, tl_f=9.561e-05, iq1=0.00010971, vsh=0.77862, vrp=0.78012, ib=3.6081e-06, shr=-0.048255, shf=-0.001057, dmx=0.38408, icmax=0.00018066, icmin=-0.00031911, t_rise_us=31.814, t_fall_us=13.61, t_settle_us=31.814, m10_shift_mv=-1.4957, m10_shift_rise_mv=-48.255, m10_shift_fall_mv=-1.057, ng10_nb3_max_mv=384.08, m10_iq_ua=14.619, iq0_ua=109.53, iq_change_ua=0.1869, iq_change_pct=0.17064, isrc_pk_ua=180.66, isnk_pk_ua=319.11, wall_s=14.55 | MISSED: buf_settle_10n 31.8144 us (at most 20) at ff_hot_lv cref=10n |
| sar_refbuf | buf_step | ss_cold_bcs | iq0=5.9986e-05, vfin_r=0.9001, tl_r=2.0795e-06, vfin_f=0.70005, err_end=0.0002397, tl_f=7.1634e-06, iq1=6.0722e-05, vsh=0.61052, vrp=0.61593, ib=1.9987e-06, shr=-0.0098386, shf=-0.005404, dmx=0.38749, icmax=0.00033443, icmin=-0.00023474, t_rise_us=0.079544, t_fall_us=0.16339, t_settle_us=0.16339, m10_shift_mv=-5.4039, m10_shift_rise_mv=-9.8386, m10_shift_fall_mv=-5.404, ng10_nb3_max_mv=387.49, m10_iq_ua=8.7301, iq0_ua=59.986, iq_change_ua=0.73545, iq_change_pct=1.226, isrc_pk_ua=334.43, isnk_pk_ua=234.74, wall_s=5.07<br>iq0=6.0387e-05, vfin_r=0.90014, tl_r=7.2018e-06, vfin_f=0.69998, err_end=0.00031304, tl_f=8.9536e-05, iq1=6.0772e-05, vsh=0.6104, vrp=0.61584, ib=1.9987e-06, shr=-0.010377, shf=-0.0055307, dmx=0.50679, icmax=0.00050334, icmin=-0.00060918, t_rise_us=5.2018, t_fall_us=7.5359, t_settle_us=7.5359, m10_shift_mv=-5.4361, m10_shift_rise_mv=-10.377, m10_shift_fall_mv=-5.5307, ng10_nb3_max_mv=506.8, m10_iq_ua=8.3794, iq0_ua=60.387, iq_change_ua=0.38481, iq_change_pct=0.63724, isrc_pk_ua=503.34, isnk_pk_ua=609.18, wall_s=12.68 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_wcs | iq0=0.00010075, vfin_r=0.90102, tl_r=2.1174e-06, vfin_f=0.70109, err_end=0.00026903, tl_f=7.1522e-06, iq1=0.00010135, vsh=1.0253, vrp=1.0275, ib=2.9809e-06, shr=-0.0050669, shf=-0.0021852, dmx=0.3264, icmax=0.00013584, icmin=-0.0001388, t_rise_us=0.1174, t_fall_us=0.15216, t_settle_us=0.15216, m10_shift_mv=-2.185, m10_shift_rise_mv=-5.0669, m10_shift_fall_mv=-2.1852, ng10_nb3_max_mv=326.4, m10_iq_ua=12.524, iq0_ua=100.75, iq_change_ua=0.601, iq_change_pct=0.59653, isrc_pk_ua=135.84, isnk_pk_ua=138.79, wall_s=5.15<br>iq0=0.00010091, vfin_r=0.90102, tl_r=1.8481e-05, vfin_f=0.7011, err_end=9.5903e-05, tl_f=9.4047e-05, iq1=0.00010102, vsh=1.0266, vrp=1.0275, ib=2.9809e-06, shr=-0.0075643, shf=-0.00051689, dmx=0.43871, icmax=0.0001874, icmin=-0.00056492, t_rise_us=16.481, t_fall_us=12.047, t_settle_us=16.481, m10_shift_mv=-0.955, m10_shift_rise_mv=-7.5643, m10_shift_fall_mv=-0.51689, ng10_nb3_max_mv=438.71, m10_iq_ua=12.03, iq0_ua=100.91, iq_change_ua=0.1068, iq_change_pct=0.10584, isrc_pk_ua=187.4, isnk_pk_ua=564.92, wall_s=12.84 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_bias | bias_start | ss_cold_hv | ifin=1.6937e-06..1.6949e-06, tlast=1.8354e-06..8.9839e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=1.6937, wall_s=62.221 | met: bias_start |
| sar_bias | bias_start | ff_hot_lv | ifin=3.6057e-06..3.6062e-06, tlast=1.8445e-06..8.7691e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=3.6062, wall_s=8.258 | met: bias_start |
| sar_bias | bias_start | ss_cold_bcs | ifin=1.9975e-06..1.9976e-06, tlast=1.8708e-06..9.1344e-05, t_fast_us=0, t_slow_us=0.34424, t_start_us=0.34424, ibias_ua=1.9976, wall_s=12.153 | met: bias_start |
| sar_bias | bias_start | ff_hot_wcs | ifin=2.9793e-06..2.9851e-06, tlast=1.8207e-06..8.6303e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=2.9793, wall_s=63.032 | met: bias_start |
| sar_comp | cmp_noise | ss_cold_hv | tck2=6.7703e-08, tck3=1.302e-07, tdp2=6.8099e-08, tdn2=6.8102e-08, tdp3=1.306e-07, tdn3=1.306e-07, tp2=6.8958e-08, tn3=1.3146e-07, vp2=1.32, vn3=1.32, iavg=-2.9976e-06, t_int_ps=397.56, vn_mv_rms=0.18423, t_dec_ns=1.2549, p_uw=3.9568, cmp_ok=1, wall_s=11.46 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_lv | tck2=6.7701e-08, tck3=1.302e-07, tdp2=6.8011e-08, tdn2=6.8012e-08, tdp3=1.3051e-07, tdn3=1.3051e-07, tp2=6.8547e-08, tn3=1.3105e-07, vp2=1.08, vn3=1.08, iavg=-2.7753e-06, t_int_ps=310.67, vn_mv_rms=0.28507, t_dec_ns=0.8463, p_uw=2.9973, cmp_ok=1, wall_s=10.72 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ss_cold_bcs | tck2=6.7743e-08, tck3=1.3024e-07, tdp2=6.8229e-08, tdn2=6.8234e-08, tdp3=1.3073e-07, tdn3=1.3073e-07, tp2=6.9343e-08, tn3=1.3184e-07, vp2=1.08, vn3=1.08, iavg=-2.2972e-06, t_int_ps=488, vn_mv_rms=0.18016, t_dec_ns=1.5996, p_uw=2.481, cmp_ok=1, wall_s=10.21 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_wcs | tck2=6.7678e-08, tck3=1.3018e-07, tdp2=6.7953e-08, tdn2=6.7954e-08, tdp3=1.3045e-07, tdn3=1.3045e-07, tp2=6.843e-08, tn3=1.3093e-07, vp2=1.32, vn3=1.32, iavg=-3.5269e-06, t_int_ps=276.25, vn_mv_rms=0.28763, t_dec_ns=0.75201, p_uw=4.6555, cmp_ok=1, wall_s=10.72 | met: cmp_noise, cmp_decision, cmp_power |
| sar_phases | phases | ss_cold_hv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5638e-06, t_cm=2.5645e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3141e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.61, gap_in_cm_ns=0.713, min_gap_ns=0.61, first_dac_gap_ns=154.79, track_gap_ns=0.736, clkc_high_ns=31.24, smp_to_top_ns=0.118, wall_s=39.18 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_lv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5639e-06, t_cm=2.5647e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3143e-06, t_ck1=2.6878e-06, t_ck2=2.719e-06, gap_top_in_ns=0.721, gap_in_cm_ns=0.808, min_gap_ns=0.721, first_dac_gap_ns=154.58, track_gap_ns=0.852, clkc_high_ns=31.228, smp_to_top_ns=0.125, wall_s=33.81 | met: phases_order, phases_first_dac |
| sar_phases | phases | ss_cold_bcs | t_smp=2.5631e-06, t_top=2.5633e-06, t_in=2.5643e-06, t_cm=2.5654e-06, t_en=2.7193e-06, t_cmf=2.3137e-06, t_inr=2.3149e-06, t_ck1=2.6878e-06, t_ck2=2.7191e-06, gap_top_in_ns=0.947, gap_in_cm_ns=1.144, min_gap_ns=0.947, first_dac_gap_ns=153.94, track_gap_ns=1.178, clkc_high_ns=31.223, smp_to_top_ns=0.196, wall_s=35.57 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_wcs | t_smp=2.563e-06, t_top=2.5631e-06, t_in=2.5636e-06, t_cm=2.5642e-06, t_en=2.7192e-06, t_cmf=2.3133e-06, t_inr=2.3139e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.544, gap_in_cm_ns=0.602, min_gap_ns=0.544, first_dac_gap_ns=155, track_gap_ns=0.635, clkc_high_ns=31.235, smp_to_top_ns=0.09, wall_s=34.16 | met: phases_order, phases_first_dac |
| sar_sampler | sampler_ron | ss_cold_hv | ctot_pf=1.9326, ron_tg_min=32.792, ron_tg_max=92.624, ron_path_min=66.075, ron_path_max=193.5, dron_tg_ohm=59.831, dron_path_ohm=127.42, ctot_dron_tg_ns=0.11563, ctot_dron_ns=0.24626, wall_s=1.66 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_lv | ctot_pf=1.9879, ron_tg_min=67.48, ron_tg_max=116.1, ron_path_min=135.76, ron_path_max=237.36, dron_tg_ohm=48.618, dron_path_ohm=101.6, ctot_dron_tg_ns=0.096649, ctot_dron_ns=0.20198, wall_s=2.77 | met: sampler_ron |
| sar_sampler | sampler_ron | ss_cold_bcs | ctot_pf=1.6995, ron_tg_min=39.072, ron_tg_max=203.9, ron_path_min=79.431, ron_path_max=449.37, dron_tg_ohm=164.82, dron_path_ohm=369.94, ctot_dron_tg_ns=0.28013, ctot_dron_ns=0.62873, wall_s=2.45 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_wcs | ctot_pf=2.1462, ron_tg_min=57.555, ron_tg_max=84.302, ron_path_min=115.67, ron_path_max=170.47, dron_tg_ohm=26.748, dron_path_ohm=54.799, ctot_dron_tg_ns=0.057406, ctot_dron_ns=0.11761, wall_s=1.98 | met: sampler_ron |
| sar_cmbuf | cmbuf_kick | ss_cold_hv | v0=0.40055, vlk=0.39953, pk=0.41768, vs=0.40053..0.40067, vt0=0.54062, vtpk=0.57055, vtmin=0.54012, vts=0.54018, vsm=0.40078, vb=0.40057, smx=0.40254, sfin=0.40254, t90=5.2377e-06, vcmt_off_mv=0.6175, vcmt_pk_mv=29.93, vcmt_min_mv=-0.4995, vcmt_samp_dev_mv=-0.4393, vcm_off_mv=0.5454, kick_pk_mv=17.133, strobe_dev_mv=0.1246, samp_dev_mv=0.2334, leak_dev_mv=-1.0113, step_ovs_pct=0, step_t90_ns=737.74 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_lv | v0=0.39977, vlk=0.39863, pk=0.42064, vs=0.39964..0.39993, vt0=0.5399, vtpk=0.57438, vtmin=0.539, vts=0.53912, vsm=0.40007, vb=0.39979, smx=0.40177, sfin=0.40177, t90=5.103e-06, vcmt_off_mv=-0.1037, vcmt_pk_mv=34.488, vcmt_min_mv=-0.8923, vcmt_samp_dev_mv=-0.7714, vcm_off_mv=-0.2255, kick_pk_mv=20.867, strobe_dev_mv=0.1534, samp_dev_mv=0.2918, leak_dev_mv=-1.1422, step_ovs_pct=0, step_t90_ns=603.02 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ss_cold_bcs | v0=0.40056, vlk=0.39972, pk=0.42155, vs=0.40048..0.40068, vt0=0.5409, vtpk=0.57389, vtmin=0.54018, vts=0.54028, vsm=0.40079, vb=0.40057, smx=0.40256, sfin=0.40256, t90=5.033e-06, vcmt_off_mv=0.8954, vcmt_pk_mv=32.997, vcmt_min_mv=-0.7146, vcmt_samp_dev_mv=-0.6109, vcm_off_mv=0.5584, kick_pk_mv=20.996, strobe_dev_mv=0.1189, samp_dev_mv=0.2315, leak_dev_mv=-0.8392, step_ovs_pct=0.0050304, step_t90_ns=532.99 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_wcs | v0=0.39979, vlk=0.39839, pk=0.41664, vs=0.39975..0.39995, vt0=0.53985, vtpk=0.57236, vtmin=0.5392, vts=0.53926, vsm=0.40009, vb=0.39983, smx=0.40179, sfin=0.40179, t90=5.3679e-06, vcmt_off_mv=-0.1493, vcmt_pk_mv=32.511, vcmt_min_mv=-0.6491, vcmt_samp_dev_mv=-0.5875, vcm_off_mv=-0.2086, kick_pk_mv=16.851, strobe_dev_mv=0.1632, samp_dev_mv=0.2987, leak_dev_mv=-1.3985, step_ovs_pct=0, step_t90_ns=867.93 | met: vcm_follower_kick, vcmt_follower_kick |
| whole converter | tconv | ss_cold_hv | tdone=2.0736e-06, b9=1.32, b8=1.32, b7=2.8006e-09, b6=2.8006e-09, b5=2.8006e-09, b4=2.8006e-09, b3=2.8006e-09, b2=2.8006e-09, b1=2.8006e-09, b0=2.8006e-09, code=768, wall_s=144.84 | met: tconv_window |
| whole converter | tconv | ff_hot_lv | tdone=2.0735e-06, b9=1.08, b8=9.4457e-06, b7=1.08, b6=1.08, b5=1.08, b4=1.08, b3=1.08, b2=1.08, b1=9.4457e-06, b0=1.08, code=765, wall_s=171.7 | met: tconv_window |
| whole converter | tconv | ss_cold_bcs | tdone=2.0738e-06, b9=1.08, b8=1.08, b7=1.1593e-09, b6=1.1593e-09, b5=1.1593e-09, b4=1.1593e-09, b3=1.1593e-09, b2=1.1593e-09, b1=1.1593e-09, b0=1.1593e-09, code=768, wall_s=200.07 | met: tconv_window |
| whole converter | tconv | ff_hot_wcs | tdone=2.0734e-06, b9=1.32, b8=9.0391e-06, b7=1.32, b6=1.32, b5=1.32, b4=1.32, b3=1.32, b2=1.32, b1=1.32, b0=9.0391e-06, code=766, wall_s=204.17 | met: tconv_window |
