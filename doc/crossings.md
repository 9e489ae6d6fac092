# Crossings of the specification's ranges

Run: `make crossings` on 2026-12-26, tree 7783497-dirty; the reference buffer's extracted core in every bench that holds it, every other block its schematic; every figure and verdict below is that run's `signoff sim crossings/crossings.toml BENCH --corner C` (written by crossings/run.py).

| crossing | devices | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | -40 C | worst case |
| ff_hot_lv | fast | 1.08 V | 105 C | best case |
| ss_cold_bcs | slow | 1.08 V | -40 C | best case |
| ff_hot_wcs | fast | 1.32 V | 105 C | worst case |
| ff_cold_hv | fast | 1.32 V | -40 C | best case |

| block | bench | crossing | figures | verdict |
|---|---|---|---|---|
| sar_refbuf | buf_loop | ss_cold_hv | fu=7.1398e+06, pm_deg=73.544, gm_db=14.993, ugf_mhz=7.1398, wall_s=3.279<br>fu=3.3574e+06, pm_deg=52.387, gm_db=28.707, ugf_mhz=3.3574, wall_s=3.218<br>fu=7.8905e+05, pm_deg=68.008, gm_db=49.053, ugf_mhz=0.78905, wall_s=3.061<br>fu=94260, pm_deg=91.617, gm_db=60, ugf_mhz=0.09426, wall_s=3.231<br>fu=4.0895e+06, pm_deg=95.752, gm_db=18.595, ugf_mhz=4.0895, wall_s=2.973<br>fu=87341, pm_deg=94.379, gm_db=60, ugf_mhz=0.087341, wall_s=2.713<br>fu=7.4235e+06, pm_deg=77.94, gm_db=14.201, ugf_mhz=7.4235, wall_s=2.713<br>fu=3.5215e+06, pm_deg=56.15, gm_db=28.079, ugf_mhz=3.5215, wall_s=2.776<br>fu=7.9585e+05, pm_deg=71.681, gm_db=47.644, ugf_mhz=0.79585, wall_s=2.736<br>fu=90888, pm_deg=96.782, gm_db=60, ugf_mhz=0.090888, wall_s=2.226<br>fu=7.1398e+06, pm_deg=73.544, gm_db=14.993, ugf_mhz=7.1398, wall_s=2.349, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.032892, ng10_run_mv=-2.0032, ng10_err_mv=1.9703<br>fu=7.4235e+06, pm_deg=77.94, gm_db=14.201, ugf_mhz=7.4235, wall_s=2.433, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.027676, ng10_run_mv=-2.0033, ng10_err_mv=1.9756 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch, buf_pm_stopped_trk_hi, buf_gm_stopped_trk_hi, buf_hold_ng10, buf_pm_centre, buf_pm_centre_trk_hi, buf_gm_centre, buf_gm_centre_trk_hi |
| sar_refbuf | buf_loop | ff_hot_lv | fu=8.1626e+06, pm_deg=54.45, gm_db=14.99, ugf_mhz=8.1626, wall_s=2.089<br>fu=3.4066e+06, pm_deg=49.419, gm_db=28.108, ugf_mhz=3.4066, wall_s=1.343<br>fu=6.4417e+05, pm_deg=76.601, gm_db=47.48, ugf_mhz=0.64417, wall_s=2.092<br>fu=68454, pm_deg=96.255, gm_db=60, ugf_mhz=0.068454, wall_s=1.802<br>fu=2.6322e+06, pm_deg=112.98, gm_db=23.038, ugf_mhz=2.6322, wall_s=2.177<br>fu=62156, pm_deg=98.002, gm_db=60, ugf_mhz=0.062156, wall_s=2.136<br>fu=8.6783e+06, pm_deg=58.488, gm_db=14.229, ugf_mhz=8.6783, wall_s=1.887<br>fu=3.5621e+06, pm_deg=53.329, gm_db=26.666, ugf_mhz=3.5621, wall_s=1.896<br>fu=6.3789e+05, pm_deg=79.785, gm_db=46.907, ugf_mhz=0.63789, wall_s=1.873<br>fu=63236, pm_deg=103.87, gm_db=60, ugf_mhz=0.063236, wall_s=1.72<br>fu=8.1626e+06, pm_deg=54.45, gm_db=14.99, ugf_mhz=8.1626, wall_s=1.099, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.11091, ng10_run_mv=2.0586, ng10_err_mv=-2.1695<br>fu=8.6783e+06, pm_deg=58.488, gm_db=14.229, ugf_mhz=8.6783, wall_s=1.533, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.1069, ng10_run_mv=2.0587, ng10_err_mv=-2.1656 | MISSED: buf_pm_stretch 49.4192 deg (at least 50) at ff_hot_lv cref=100p; 4 values from 49.419 to 96.255, 1 outside |
| sar_refbuf | buf_loop | ss_cold_bcs | fu=8.6928e+06, pm_deg=49.679, gm_db=17.472, ugf_mhz=8.6928, wall_s=2.6<br>fu=3.7547e+06, pm_deg=40.724, gm_db=31.26, ugf_mhz=3.7547, wall_s=2.541<br>fu=8.5982e+05, pm_deg=65.584, gm_db=50.583, ugf_mhz=0.85982, wall_s=1.56<br>fu=1.007e+05, pm_deg=89.216, gm_db=60, ugf_mhz=0.1007, wall_s=2.533<br>fu=4.9516e+06, pm_deg=89.068, gm_db=21.659, ugf_mhz=4.9516, wall_s=2.37<br>fu=93060, pm_deg=91.686, gm_db=60, ugf_mhz=0.09306, wall_s=2.578<br>fu=9.4206e+06, pm_deg=53.831, gm_db=15.597, ugf_mhz=9.4206, wall_s=3.294<br>fu=4.0035e+06, pm_deg=44.536, gm_db=28.751, ugf_mhz=4.0035, wall_s=3.364<br>fu=8.6861e+05, pm_deg=69.577, gm_db=48.96, ugf_mhz=0.86861, wall_s=2.598<br>fu=98300, pm_deg=92.214, gm_db=60, ugf_mhz=0.098299, wall_s=2.415<br>fu=8.6928e+06, pm_deg=49.679, gm_db=17.472, ugf_mhz=8.6928, wall_s=1.71, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069663, ng10_run_mv=-3.7018, ng10_err_mv=3.6948<br>fu=9.4206e+06, pm_deg=53.831, gm_db=15.597, ugf_mhz=9.4206, wall_s=2.356, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0040819, ng10_run_mv=-3.7018, ng10_err_mv=3.6977 | MISSED: buf_pm_stretch 40.7241 deg (at least 50) at ss_cold_bcs cref=100p; 4 values from 40.724 to 89.216, 2 outside; buf_pm_centre 40.7241 deg (at least 45) at ss_cold_bcs cref=100p; 4 values from 40.724 to 89.216, 1 outside; buf_pm_centre_trk_hi 44.5361 deg (at least 45) at ss_cold_bcs cref=100p trk=1; 4 values from 44.536 to 92.214, 1 outside |
| sar_refbuf | buf_loop | ff_hot_wcs | fu=7.6072e+06, pm_deg=72.41, gm_db=12.913, ugf_mhz=7.6072, wall_s=1.33<br>fu=3.3147e+06, pm_deg=55.668, gm_db=26.706, ugf_mhz=3.3147, wall_s=1.86<br>fu=6.814e+05, pm_deg=75.002, gm_db=47.071, ugf_mhz=0.6814, wall_s=1.806<br>fu=75303, pm_deg=95.376, gm_db=60, ugf_mhz=0.075303, wall_s=1.857<br>fu=2.236e+06, pm_deg=114.33, gm_db=22.146, ugf_mhz=2.236, wall_s=2.304<br>fu=68463, pm_deg=97.116, gm_db=60, ugf_mhz=0.068463, wall_s=2.159<br>fu=7.9367e+06, pm_deg=76.715, gm_db=12.269, ugf_mhz=7.9367, wall_s=2.34<br>fu=3.4467e+06, pm_deg=59.425, gm_db=26.21, ugf_mhz=3.4467, wall_s=2.271<br>fu=6.7769e+05, pm_deg=78.225, gm_db=45.783, ugf_mhz=0.67769, wall_s=1.188<br>fu=70188, pm_deg=102.68, gm_db=60, ugf_mhz=0.070187, wall_s=1.89<br>fu=7.6072e+06, pm_deg=72.41, gm_db=12.913, ugf_mhz=7.6072, wall_s=1.34, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.725, ng10_err_mv=-3.3744<br>fu=7.9367e+06, pm_deg=76.715, gm_db=12.269, ugf_mhz=7.9367, wall_s=1.915, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.53684, ng10_run_mv=2.725, ng10_err_mv=-3.2618 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch, buf_pm_stopped_trk_hi, buf_gm_stopped_trk_hi, buf_hold_ng10, buf_pm_centre, buf_pm_centre_trk_hi, buf_gm_centre, buf_gm_centre_trk_hi |
| sar_refbuf | buf_loop | ff_cold_hv | fu=1.0317e+07, pm_deg=66.909, gm_db=14.006, ugf_mhz=10.317, wall_s=2.382<br>fu=4.5853e+06, pm_deg=49.39, gm_db=27.747, ugf_mhz=4.5853, wall_s=2.425<br>fu=1.0487e+06, pm_deg=68.403, gm_db=47.288, ugf_mhz=1.0487, wall_s=2.504<br>fu=1.2248e+05, pm_deg=93.194, gm_db=60, ugf_mhz=0.12248, wall_s=2.386<br>fu=4.5152e+06, pm_deg=101.08, gm_db=19.05, ugf_mhz=4.5152, wall_s=2.709<br>fu=1.1206e+05, pm_deg=95.523, gm_db=60, ugf_mhz=0.11206, wall_s=1.647<br>fu=1.0881e+07, pm_deg=71.471, gm_db=12.204, ugf_mhz=10.881, wall_s=2.272<br>fu=4.8251e+06, pm_deg=53.272, gm_db=26.275, ugf_mhz=4.8251, wall_s=2.435<br>fu=1.0532e+06, pm_deg=72.403, gm_db=46.677, ugf_mhz=1.0532, wall_s=1.693<br>fu=1.1557e+05, pm_deg=99.638, gm_db=60, ugf_mhz=0.11557, wall_s=1.306<br>fu=1.0317e+07, pm_deg=66.909, gm_db=14.006, ugf_mhz=10.317, wall_s=1.729, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1267, ng10_err_mv=0.95873<br>fu=1.0881e+07, pm_deg=71.471, gm_db=12.204, ugf_mhz=10.881, wall_s=1.82, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.11742, ng10_run_mv=-1.1268, ng10_err_mv=1.0094 | MISSED: buf_pm_stretch 49.39 deg (at least 50) at ff_cold_hv cref=100p; 4 values from 49.39 to 93.194, 1 outside |
| sar_refbuf | buf_sysoff | ss_cold_hv | sys_offset_mv=-1.1106, wall_s=0.96 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_lv | sys_offset_mv=-0.98048, wall_s=0.21 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ss_cold_bcs | sys_offset_mv=-1.2237, wall_s=0.1 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_wcs | sys_offset_mv=-1.0111, wall_s=0.51 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_cold_hv | sys_offset_mv=-0.90771, wall_s=0.3 | met: buf_sys_offset |
| sar_refbuf | buf_step | ss_cold_hv | iq0=6.4411e-05, vfin_r=0.89901, tl_r=2.1222e-06, vfin_f=0.69902, err_end=9.5617e-05, tl_f=7.1155e-06, iq1=6.4619e-05, vsh=0.87225, vrp=0.87257, ib=1.695e-06, shr=-0.0034135, shf=-0.00031973, dmx=0.31939, icmax=0.0001194, icmin=-8.9382e-05, t_rise_us=0.12216, t_fall_us=0.1155, t_settle_us=0.12216, m10_shift_mv=-0.3197, m10_shift_rise_mv=-3.4135, m10_shift_fall_mv=-0.31973, ng10_nb3_max_mv=319.38, m10_iq_ua=6.9872, iq0_ua=64.411, iq_change_ua=0.20731, iq_change_pct=0.32185, isrc_pk_ua=119.4, isnk_pk_ua=89.382, wall_s=12.51<br>iq0=6.4267e-05, vfin_r=0.89903, tl_r=6.6915e-06, vfin_f=0.69905, err_end=5.4333e-05, tl_f=9.1299e-05, iq1=6.4654e-05, vsh=0.87213, vrp=0.87257, ib=1.695e-06, shr=-0.0038965, shf=-5.8662e-05, dmx=0.53069, icmax=0.00063084, icmin=-0.00085942, t_rise_us=4.6915, t_fall_us=9.2987, t_settle_us=9.2987, m10_shift_mv=-0.4417, m10_shift_rise_mv=-3.8965, m10_shift_fall_mv=-0.058662, ng10_nb3_max_mv=530.69, m10_iq_ua=7.1668, iq0_ua=64.267, iq_change_ua=0.38684, iq_change_pct=0.60193, isrc_pk_ua=630.84, isnk_pk_ua=859.42, wall_s=35.08 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_lv | iq0=0.00012154, vfin_r=0.89664, tl_r=2.1019e-06, vfin_f=0.69906, err_end=5.7749e-05, tl_f=7.1383e-06, iq1=0.00012165, vsh=0.80803, vrp=0.8051, ib=3.6081e-06, shr=-0.00056114, shf=0.0029241, dmx=0.35215, icmax=0.00011561, icmin=-0.00011939, t_rise_us=0.10185, t_fall_us=0.13831, t_settle_us=0.13831, m10_shift_mv=2.9264, m10_shift_rise_mv=-0.56114, m10_shift_fall_mv=2.9241, ng10_nb3_max_mv=352.15, m10_iq_ua=14.534, iq0_ua=121.54, iq_change_ua=0.102, iq_change_pct=0.08392, isrc_pk_ua=115.61, isnk_pk_ua=119.39, wall_s=10.4<br>iq0=0.00012025, vfin_r=0.89658, tl_r=2.9043e-05, vfin_f=0.69944, err_end=0.00052286, tl_f=9.6451e-05, iq1=0.0001213, vsh=0.80923, vrp=0.8051, ib=3.6081e-06, shr=-0.037213, shf=0.0068991, dmx=0.39393, icmax=0.00018456, icmin=-0.00030309, t_rise_us=27.043, t_fall_us=14.451, t_settle_us=27.043, m10_shift_mv=4.1247, m10_shift_rise_mv=-37.214, m10_shift_fall_mv=6.8991, ng10_nb3_max_mv=393.93, m10_iq_ua=15.477, iq0_ua=120.25, iq_change_ua=1.0449, iq_change_pct=0.86894, isrc_pk_ua=184.56, isnk_pk_ua=303.09, wall_s=39.08 | MISSED: buf_settle_10n 27.0429 us (at most 20) at ff_hot_lv cref=10n |
| sar_refbuf | buf_step | ss_cold_bcs | iq0=6.7207e-05, vfin_r=0.89905, tl_r=2.0894e-06, vfin_f=0.69908, err_end=0.00013338, tl_f=7.1122e-06, iq1=6.7523e-05, vsh=0.6287, vrp=0.63036, ib=1.9987e-06, shr=-0.0055476, shf=-0.0016603, dmx=0.383, icmax=0.00014936, icmin=-0.00014742, t_rise_us=0.089438, t_fall_us=0.11215, t_settle_us=0.11215, m10_shift_mv=-1.6603, m10_shift_rise_mv=-5.5476, m10_shift_fall_mv=-1.6603, ng10_nb3_max_mv=383, m10_iq_ua=8.3107, iq0_ua=67.207, iq_change_ua=0.3161, iq_change_pct=0.47034, isrc_pk_ua=149.36, isnk_pk_ua=147.42, wall_s=9.9<br>iq0=6.7423e-05, vfin_r=0.89909, tl_r=6.7465e-06, vfin_f=0.69904, err_end=0.00016806, tl_f=9.1685e-05, iq1=6.7546e-05, vsh=0.62862, vrp=0.63036, ib=1.9987e-06, shr=-0.0061564, shf=-0.001352, dmx=0.52437, icmax=0.00061336, icmin=-0.00055083, t_rise_us=4.7465, t_fall_us=9.6846, t_settle_us=9.6846, m10_shift_mv=-1.7383, m10_shift_rise_mv=-6.1564, m10_shift_fall_mv=-1.352, ng10_nb3_max_mv=524.37, m10_iq_ua=8.1179, iq0_ua=67.423, iq_change_ua=0.1233, iq_change_pct=0.18288, isrc_pk_ua=613.36, isnk_pk_ua=550.83, wall_s=30.8 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_wcs | iq0=0.00011249, vfin_r=0.89834, tl_r=2.1173e-06, vfin_f=0.69861, err_end=2.2532e-05, tl_f=7.1257e-06, iq1=0.00011252, vsh=1.0554, vrp=1.0519, ib=2.9809e-06, shr=0.00081555, shf=0.0035172, dmx=0.34588, icmax=0.00012413, icmin=-0.00010565, t_rise_us=0.11732, t_fall_us=0.12566, t_settle_us=0.12566, m10_shift_mv=3.52, m10_shift_rise_mv=0.81555, m10_shift_fall_mv=3.5172, ng10_nb3_max_mv=345.88, m10_iq_ua=11.96, iq0_ua=112.49, iq_change_ua=0.0362, iq_change_pct=0.032181, isrc_pk_ua=124.13, isnk_pk_ua=105.65, wall_s=9.82<br>iq0=0.00011115, vfin_r=0.89831, tl_r=2.1767e-05, vfin_f=0.69905, err_end=0.00057331, tl_f=9.4893e-05, iq1=0.00011229, vsh=1.0563, vrp=1.0519, ib=2.9809e-06, shr=-0.016923, shf=0.006523, dmx=0.42852, icmax=0.0001809, icmin=-0.00051107, t_rise_us=19.767, t_fall_us=12.893, t_settle_us=19.767, m10_shift_mv=4.397, m10_shift_rise_mv=-16.923, m10_shift_fall_mv=6.523, ng10_nb3_max_mv=428.52, m10_iq_ua=13.059, iq0_ua=111.15, iq_change_ua=1.1359, iq_change_pct=1.0219, isrc_pk_ua=180.9, isnk_pk_ua=511.06, wall_s=31.53 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_cold_hv | iq0=8.8438e-05, vfin_r=0.89905, tl_r=2.0767e-06, vfin_f=0.69906, err_end=0.00013652, tl_f=7.0756e-06, iq1=8.8823e-05, vsh=0.95619, vrp=0.95573, ib=2.2766e-06, shr=-0.0024516, shf=0.00045821, dmx=0.35329, icmax=0.00016313, icmin=-0.00013241, t_rise_us=0.076749, t_fall_us=0.075603, t_settle_us=0.076749, m10_shift_mv=0.4582, m10_shift_rise_mv=-2.4516, m10_shift_fall_mv=0.4582, ng10_nb3_max_mv=353.29, m10_iq_ua=9.4921, iq0_ua=88.438, iq_change_ua=0.38557, iq_change_pct=0.43598, isrc_pk_ua=163.13, isnk_pk_ua=132.41, wall_s=9.63<br>iq0=8.7902e-05, vfin_r=0.89908, tl_r=7.8279e-06, vfin_f=0.69916, err_end=1.6286e-05, tl_f=9.1802e-05, iq1=8.8834e-05, vsh=0.95619, vrp=0.95573, ib=2.2766e-06, shr=-0.0029984, shf=0.00071214, dmx=0.46348, icmax=0.00045746, icmin=-0.0010519, t_rise_us=5.8279, t_fall_us=9.8016, t_settle_us=9.8016, m10_shift_mv=0.4549, m10_shift_rise_mv=-2.9984, m10_shift_fall_mv=0.71214, ng10_nb3_max_mv=463.48, m10_iq_ua=10.038, iq0_ua=87.902, iq_change_ua=0.93166, iq_change_pct=1.0599, isrc_pk_ua=457.46, isnk_pk_ua=1051.9, wall_s=33.81 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_bias | bias_start | ss_cold_hv | ifin=1.6934e-06..1.6945e-06, tlast=1.8344e-06..8.9926e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=1.6945, wall_s=125.11 | met: bias_start |
| sar_bias | bias_start | ff_hot_lv | ifin=3.6061e-06..3.6064e-06, tlast=1.8454e-06..8.771e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=3.6064, wall_s=13.364 | met: bias_start |
| sar_bias | bias_start | ss_cold_bcs | ifin=1.9977e-06..1.9977e-06, tlast=1.872e-06..9.137e-05, t_fast_us=0, t_slow_us=0.36978, t_start_us=0.36978, ibias_ua=1.9977, wall_s=15.077 | met: bias_start |
| sar_bias | bias_start | ff_hot_wcs | ifin=2.9643e-06..2.9799e-06, tlast=1.8045e-06..8.6339e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=2.9799, wall_s=109.98 | met: bias_start |
| sar_bias | bias_start | ff_cold_hv | ifin=2.2759e-06..2.276e-06, tlast=1.822e-06..8.7928e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=2.276, wall_s=101.74 | met: bias_start |
| sar_clkdet | clkdet | ss_cold_hv | hold_op_hi_v=1.32, hold_op_lo_v=1.32, det_op_hi_v=1.1568, det_op_lo_v=1.1568, hold_op_v=1.32, te_hi=1.9751e-05, th_hi=2.5991e-05, te_lo=5.0001e-05, th_lo=5.6106e-05, t_hold_hi_us=6.2407, t_hold_lo_us=6.1058, tx_hi=2.5989e-05, tx_lo=5.611e-05, dtr_hi=0.2235, dtr_lo=0.22351, vs_end=0.20843, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=7.751e-06, hf_b=3.7751e-05, hf_c=6.7894e-05, trst=7.451e-05, thr=7.4512e-05, t_rst_hold_ns=2.24, tr_d=7.7751e-05, hf_d=7.7865e-05, n_release_a=2, n_release_b=2, n_release_c=1 and 38 more | met: clkdet_detect_hi, clkdet_detect_lo, clkdet_running, clkdet_release, clkdet_release_tracking, clkdet_current |
| sar_clkdet | clkdet | ff_hot_lv | hold_op_hi_v=1.08, hold_op_lo_v=1.08, det_op_hi_v=0.94854, det_op_lo_v=0.94855, hold_op_v=1.08, te_hi=1.9751e-05, th_hi=2.512e-05, te_lo=5.0001e-05, th_lo=5.5362e-05, t_hold_hi_us=5.3695, t_hold_lo_us=5.3613, tx_hi=2.5118e-05, tx_lo=5.536e-05, dtr_hi=0.40883, dtr_lo=0.40881, vs_end=0.39082, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=7.751e-06, hf_b=3.7751e-05, hf_c=6.7818e-05, trst=7.451e-05, thr=7.4512e-05, t_rst_hold_ns=1.79, tr_d=7.7751e-05, hf_d=7.7818e-05, n_release_a=2, n_release_b=2, n_release_c=1 and 38 more | MISSED: clkdet_current 1.35142 uA (at most 1) at ff_hot_lv |
| sar_clkdet | clkdet | ss_cold_bcs | hold_op_hi_v=1.08, hold_op_lo_v=1.08, det_op_hi_v=0.94374, det_op_lo_v=0.94375, hold_op_v=1.08, te_hi=1.9751e-05, th_hi=2.4465e-05, te_lo=5.0001e-05, th_lo=5.4632e-05, t_hold_hi_us=4.715, t_hold_lo_us=4.631, tx_hi=2.4462e-05, tx_lo=5.4628e-05, dtr_hi=0.2151, dtr_lo=0.2151, vs_end=0.19989, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=7.7512e-06, hf_b=3.7751e-05, hf_c=6.7855e-05, trst=7.451e-05, thr=7.4514e-05, t_rst_hold_ns=4.05, tr_d=7.7751e-05, hf_d=7.7848e-05, n_release_a=2, n_release_b=2, n_release_c=1 and 38 more | met: clkdet_detect_hi, clkdet_detect_lo, clkdet_running, clkdet_release, clkdet_release_tracking, clkdet_current |
| sar_clkdet | clkdet | ff_hot_wcs | hold_op_hi_v=1.32, hold_op_lo_v=1.32, det_op_hi_v=1.1661, det_op_lo_v=1.1662, hold_op_v=1.32, te_hi=1.9751e-05, th_hi=2.6748e-05, te_lo=5.0001e-05, th_lo=5.6971e-05, t_hold_hi_us=6.9977, t_hold_lo_us=6.9708, tx_hi=2.6747e-05, tx_lo=5.6975e-05, dtr_hi=0.41863, dtr_lo=0.41862, vs_end=0.40007, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=7.7509e-06, hf_b=3.7751e-05, hf_c=6.785e-05, trst=7.451e-05, thr=7.4512e-05, t_rst_hold_ns=1.53, tr_d=7.7751e-05, hf_d=7.783e-05, n_release_a=2, n_release_b=2, n_release_c=1 and 38 more | MISSED: clkdet_current 1.17282 uA (at most 1) at ff_hot_wcs |
| sar_clkdet | clkdet | ff_cold_hv | hold_op_hi_v=1.32, hold_op_lo_v=1.32, det_op_hi_v=1.1785, det_op_lo_v=1.1785, hold_op_v=1.32, te_hi=1.9751e-05, th_hi=2.3668e-05, te_lo=5.0001e-05, th_lo=5.3851e-05, t_hold_hi_us=3.9173, t_hold_lo_us=3.8508, tx_hi=2.3666e-05, tx_lo=5.3858e-05, dtr_hi=0.27188, dtr_lo=0.27188, vs_end=0.25538, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=7.7509e-06, hf_b=3.7751e-05, hf_c=6.7831e-05, trst=7.451e-05, thr=7.4512e-05, t_rst_hold_ns=1.5, tr_d=7.7751e-05, hf_d=7.7826e-05, n_release_a=2, n_release_b=2, n_release_c=1 and 38 more | met: clkdet_detect_hi, clkdet_detect_lo, clkdet_running, clkdet_release, clkdet_release_tracking, clkdet_current |
| sar_comp | cmp_noise | ss_cold_hv | tck2=6.7703e-08, tck3=1.302e-07, tdp2=6.8099e-08, tdn2=6.8102e-08, tdp3=1.306e-07, tdn3=1.306e-07, tp2=6.8958e-08, tn3=1.3146e-07, vp2=1.32, vn3=1.32, iavg=-2.9976e-06, t_int_ps=397.56, vn_mv_rms=0.18423, t_dec_ns=1.2549, p_uw=3.9568, cmp_ok=1, wall_s=9.77 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_lv | tck2=6.7701e-08, tck3=1.302e-07, tdp2=6.8011e-08, tdn2=6.8012e-08, tdp3=1.3051e-07, tdn3=1.3051e-07, tp2=6.8547e-08, tn3=1.3105e-07, vp2=1.08, vn3=1.08, iavg=-2.7753e-06, t_int_ps=310.67, vn_mv_rms=0.28507, t_dec_ns=0.8463, p_uw=2.9973, cmp_ok=1, wall_s=9.64 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ss_cold_bcs | tck2=6.7743e-08, tck3=1.3024e-07, tdp2=6.8229e-08, tdn2=6.8234e-08, tdp3=1.3073e-07, tdn3=1.3073e-07, tp2=6.9343e-08, tn3=1.3184e-07, vp2=1.08, vn3=1.08, iavg=-2.2972e-06, t_int_ps=488, vn_mv_rms=0.18016, t_dec_ns=1.5996, p_uw=2.481, cmp_ok=1, wall_s=11.18 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_wcs | tck2=6.7678e-08, tck3=1.3018e-07, tdp2=6.7953e-08, tdn2=6.7954e-08, tdp3=1.3045e-07, tdn3=1.3045e-07, tp2=6.843e-08, tn3=1.3093e-07, vp2=1.32, vn3=1.32, iavg=-3.5269e-06, t_int_ps=276.25, vn_mv_rms=0.28763, t_dec_ns=0.75201, p_uw=4.6555, cmp_ok=1, wall_s=9.57 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_cold_hv | tck2=6.7679e-08, tck3=1.3018e-07, tdp2=6.7903e-08, tdn2=6.7904e-08, tdp3=1.304e-07, tdn3=1.304e-07, tp2=6.8355e-08, tn3=1.3085e-07, vp2=1.32, vn3=1.32, iavg=-2.9836e-06, t_int_ps=223.91, vn_mv_rms=0.20299, t_dec_ns=0.67532, p_uw=3.9383, cmp_ok=1, wall_s=9.84 | met: cmp_noise, cmp_decision, cmp_power |
| sar_phases | phases | ss_cold_hv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5638e-06, t_cm=2.5645e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3141e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.61, gap_in_cm_ns=0.713, min_gap_ns=0.61, first_dac_gap_ns=154.79, track_gap_ns=0.736, clkc_high_ns=31.24, smp_to_top_ns=0.118, wall_s=32.66 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_lv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5639e-06, t_cm=2.5647e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3143e-06, t_ck1=2.6878e-06, t_ck2=2.719e-06, gap_top_in_ns=0.721, gap_in_cm_ns=0.808, min_gap_ns=0.721, first_dac_gap_ns=154.58, track_gap_ns=0.852, clkc_high_ns=31.228, smp_to_top_ns=0.125, wall_s=32.86 | met: phases_order, phases_first_dac |
| sar_phases | phases | ss_cold_bcs | t_smp=2.5631e-06, t_top=2.5633e-06, t_in=2.5643e-06, t_cm=2.5654e-06, t_en=2.7193e-06, t_cmf=2.3137e-06, t_inr=2.3149e-06, t_ck1=2.6878e-06, t_ck2=2.7191e-06, gap_top_in_ns=0.947, gap_in_cm_ns=1.144, min_gap_ns=0.947, first_dac_gap_ns=153.94, track_gap_ns=1.178, clkc_high_ns=31.223, smp_to_top_ns=0.196, wall_s=31.03 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_wcs | t_smp=2.563e-06, t_top=2.5631e-06, t_in=2.5636e-06, t_cm=2.5642e-06, t_en=2.7192e-06, t_cmf=2.3133e-06, t_inr=2.3139e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.544, gap_in_cm_ns=0.602, min_gap_ns=0.544, first_dac_gap_ns=155, track_gap_ns=0.635, clkc_high_ns=31.235, smp_to_top_ns=0.09, wall_s=32.08 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_cold_hv | t_smp=2.563e-06, t_top=2.5631e-06, t_in=2.5635e-06, t_cm=2.564e-06, t_en=2.7192e-06, t_cmf=2.3132e-06, t_inr=2.3138e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.443, gap_in_cm_ns=0.506, min_gap_ns=0.443, first_dac_gap_ns=155.21, track_gap_ns=0.532, clkc_high_ns=31.237, smp_to_top_ns=0.082, wall_s=33.25 | met: phases_order, phases_first_dac |
| sar_sampler | sampler_ron | ss_cold_hv | ctot_pf=1.9326, ron_tg_min=32.792, ron_tg_max=92.624, ron_path_min=66.075, ron_path_max=193.5, dron_tg_ohm=59.831, dron_path_ohm=127.42, ctot_dron_tg_ns=0.11563, ctot_dron_ns=0.24626, wall_s=2.02 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_lv | ctot_pf=1.9879, ron_tg_min=67.48, ron_tg_max=116.1, ron_path_min=135.76, ron_path_max=237.36, dron_tg_ohm=48.618, dron_path_ohm=101.6, ctot_dron_tg_ns=0.096649, ctot_dron_ns=0.20198, wall_s=2.45 | met: sampler_ron |
| sar_sampler | sampler_ron | ss_cold_bcs | ctot_pf=1.6995, ron_tg_min=39.072, ron_tg_max=203.9, ron_path_min=79.431, ron_path_max=449.37, dron_tg_ohm=164.82, dron_path_ohm=369.94, ctot_dron_tg_ns=0.28013, ctot_dron_ns=0.62873, wall_s=2.14 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_wcs | ctot_pf=2.1462, ron_tg_min=57.555, ron_tg_max=84.302, ron_path_min=115.67, ron_path_max=170.47, dron_tg_ohm=26.748, dron_path_ohm=54.799, ctot_dron_tg_ns=0.057406, ctot_dron_ns=0.11761, wall_s=2.01 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_cold_hv | ctot_pf=1.7448, ron_tg_min=32.094, ron_tg_max=59.987, ron_path_min=64.282, ron_path_max=123.42, dron_tg_ohm=27.894, dron_path_ohm=59.142, ctot_dron_tg_ns=0.048668, ctot_dron_ns=0.10319, wall_s=1.61 | met: sampler_ron |
| sar_cmbuf | cmbuf_kick | ss_cold_hv | v0=0.40055, vlk=0.39953, pk=0.41768, vs=0.40053..0.40067, vt0=0.54062, vtpk=0.57055, vtmin=0.54012, vts=0.54018, vsm=0.40078, vb=0.40057, smx=0.40254, sfin=0.40254, t90=5.2377e-06, vcmt_off_mv=0.6175, vcmt_pk_mv=29.93, vcmt_min_mv=-0.4995, vcmt_samp_dev_mv=-0.4393, vcm_off_mv=0.5454, kick_pk_mv=17.133, strobe_dev_mv=0.1246, samp_dev_mv=0.2334, leak_dev_mv=-1.0113, step_ovs_pct=0, step_t90_ns=737.74 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_lv | v0=0.39977, vlk=0.39863, pk=0.42064, vs=0.39964..0.39993, vt0=0.5399, vtpk=0.57438, vtmin=0.539, vts=0.53912, vsm=0.40007, vb=0.39979, smx=0.40177, sfin=0.40177, t90=5.103e-06, vcmt_off_mv=-0.1037, vcmt_pk_mv=34.488, vcmt_min_mv=-0.8923, vcmt_samp_dev_mv=-0.7714, vcm_off_mv=-0.2255, kick_pk_mv=20.867, strobe_dev_mv=0.1534, samp_dev_mv=0.2918, leak_dev_mv=-1.1422, step_ovs_pct=0, step_t90_ns=603.02 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ss_cold_bcs | v0=0.40056, vlk=0.39972, pk=0.42155, vs=0.40048..0.40068, vt0=0.5409, vtpk=0.57389, vtmin=0.54018, vts=0.54028, vsm=0.40079, vb=0.40057, smx=0.40256, sfin=0.40256, t90=5.033e-06, vcmt_off_mv=0.8954, vcmt_pk_mv=32.997, vcmt_min_mv=-0.7146, vcmt_samp_dev_mv=-0.6109, vcm_off_mv=0.5584, kick_pk_mv=20.996, strobe_dev_mv=0.1189, samp_dev_mv=0.2315, leak_dev_mv=-0.8392, step_ovs_pct=0.0050304, step_t90_ns=532.99 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_wcs | v0=0.39979, vlk=0.39839, pk=0.41664, vs=0.39975..0.39995, vt0=0.53985, vtpk=0.57236, vtmin=0.5392, vts=0.53926, vsm=0.40009, vb=0.39983, smx=0.40179, sfin=0.40179, t90=5.3679e-06, vcmt_off_mv=-0.1493, vcmt_pk_mv=32.511, vcmt_min_mv=-0.6491, vcmt_samp_dev_mv=-0.5875, vcm_off_mv=-0.2086, kick_pk_mv=16.851, strobe_dev_mv=0.1632, samp_dev_mv=0.2987, leak_dev_mv=-1.3985, step_ovs_pct=0, step_t90_ns=867.93 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_cold_hv | v0=0.40029, vlk=0.39971, pk=0.42134, vs=0.4002..0.40037, vt0=0.54035, vtpk=0.56982, vtmin=0.53956, vts=0.5399, vsm=0.40045, vb=0.40029, smx=0.40229, sfin=0.40229, t90=4.9538e-06, vcmt_off_mv=0.3479, vcmt_pk_mv=29.477, vcmt_min_mv=-0.7848, vcmt_samp_dev_mv=-0.4517, vcm_off_mv=0.2871, kick_pk_mv=21.057, strobe_dev_mv=0.0835, samp_dev_mv=0.1627, leak_dev_mv=-0.5747, step_ovs_pct=0, step_t90_ns=453.78 | met: vcm_follower_kick, vcmt_follower_kick |
| whole converter | tconv | ss_cold_hv | tdone=2.0736e-06, b9=1.32, b8=1.32, b7=2.8006e-09, b6=2.8006e-09, b5=2.8006e-09, b4=2.8006e-09, b3=2.8006e-09, b2=2.8006e-09, b1=2.8006e-09, b0=2.8006e-09, code=768, wall_s=149.96 | met: tconv_window |
| whole converter | tconv | ff_hot_lv | tdone=2.0735e-06, b9=1.08, b8=9.4457e-06, b7=1.08, b6=1.08, b5=1.08, b4=1.08, b3=1.08, b2=1.08, b1=1.08, b0=9.4457e-06, code=766, wall_s=152.71 | met: tconv_window |
| whole converter | tconv | ss_cold_bcs | tdone=2.0738e-06, b9=1.08, b8=1.08, b7=1.1593e-09, b6=1.1593e-09, b5=1.1593e-09, b4=1.1593e-09, b3=1.1593e-09, b2=1.1593e-09, b1=1.1593e-09, b0=1.1593e-09, code=768, wall_s=144.5 | met: tconv_window |
| whole converter | tconv | ff_hot_wcs | tdone=2.0734e-06, b9=1.32, b8=9.0391e-06, b7=1.32, b6=1.32, b5=1.32, b4=1.32, b3=1.32, b2=1.32, b1=1.32, b0=9.0391e-06, code=766, wall_s=144.48 | met: tconv_window |
| whole converter | tconv | ff_cold_hv | tdone=2.0734e-06, b9=1.32, b8=1.32, b7=5.3437e-08, b6=5.3437e-08, b5=5.3437e-08, b4=5.3437e-08, b3=5.3437e-08, b2=5.3437e-08, b1=5.3437e-08, b0=5.3437e-08, code=768, wall_s=149.01 | met: tconv_window |
