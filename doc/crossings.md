# Crossings of the specification's ranges

Run: `make crossings` on 2026-12-26, tree d8aab3b-dirty; the reference buffer's extracted core in every bench that holds it, every other block its schematic; every figure and verdict below is that run's `signoff sim crossings/crossings.toml BENCH --corner C` (written by crossings/run.py).

| crossing | devices | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| ss_cold_hv | slow | 1.32 V | -40 C | worst case |
| ff_hot_lv | fast | 1.08 V | 105 C | best case |
| ss_cold_bcs | slow | 1.08 V | -40 C | best case |
| ff_hot_wcs | fast | 1.32 V | 105 C | worst case |
| ff_cold_hv | fast | 1.32 V | -40 C | best case |

| block | bench | crossing | figures | verdict |
|---|---|---|---|---|
| sar_refbuf | buf_loop | ss_cold_hv | fu=7.1398e+06, pm_deg=73.544, gm_db=14.993, ugf_mhz=7.1398, wall_s=3.384, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-1.9995, ng10_err_mv=1.9666<br>fu=3.3574e+06, pm_deg=52.387, gm_db=28.707, ugf_mhz=3.3574, wall_s=3.252, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-1.9995, ng10_err_mv=1.9666<br>fu=7.8905e+05, pm_deg=68.008, gm_db=49.053, ugf_mhz=0.78905, wall_s=3.678, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-1.9999, ng10_err_mv=1.967<br>fu=94260, pm_deg=91.617, gm_db=60, ugf_mhz=0.09426, wall_s=1.975, ng10r=0.87049, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-2.0711, ng10_err_mv=2.0382<br>fu=4.0895e+06, pm_deg=95.753, gm_db=18.595, ugf_mhz=4.0895, wall_s=3.598, ng10r=0.87055, nb3gr=0.87256, ng10_op_mv=-0.032912, ng10_run_mv=-2.0066, ng10_err_mv=1.9737<br>fu=87341, pm_deg=94.379, gm_db=60, ugf_mhz=0.087341, wall_s=3.925, ng10r=0.87049, nb3gr=0.87256, ng10_op_mv=-0.032912, ng10_run_mv=-2.0726, ng10_err_mv=2.0397<br>fu=7.4235e+06, pm_deg=77.94, gm_db=14.201, ugf_mhz=7.4235, wall_s=3.775, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.027681, ng10_run_mv=-1.9995, ng10_err_mv=1.9718<br>fu=3.5215e+06, pm_deg=56.15, gm_db=28.079, ugf_mhz=3.5215, wall_s=4.079, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.027681, ng10_run_mv=-1.9996, ng10_err_mv=1.9719<br>fu=7.9585e+05, pm_deg=71.681, gm_db=47.644, ugf_mhz=0.79585, wall_s=2.295, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.027681, ng10_run_mv=-2, ng10_err_mv=1.9723<br>fu=90888, pm_deg=96.782, gm_db=60, ugf_mhz=0.090888, wall_s=3.273, ng10r=0.87049, nb3gr=0.87256, ng10_op_mv=-0.027681, ng10_run_mv=-2.0711, ng10_err_mv=2.0434<br>fu=7.1398e+06, pm_deg=73.544, gm_db=14.993, ugf_mhz=7.1398, wall_s=2.778, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-1.9995, ng10_err_mv=1.9666<br>fu=3.3574e+06, pm_deg=52.387, gm_db=28.707, ugf_mhz=3.3574, wall_s=2.106, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-1.9995, ng10_err_mv=1.9666<br>fu=7.8905e+05, pm_deg=68.008, gm_db=49.053, ugf_mhz=0.78905, wall_s=2.953, ng10r=0.87056, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-1.9999, ng10_err_mv=1.967<br>fu=94260, pm_deg=91.617, gm_db=60, ugf_mhz=0.09426, wall_s=3.233, ng10r=0.87049, nb3gr=0.87256, ng10_op_mv=-0.032919, ng10_run_mv=-2.0711, ng10_err_mv=2.0382 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch, buf_pm_stopped_trk_hi, buf_gm_stopped_trk_hi, buf_hold_ng10, buf_pm_centre, buf_gm_centre |
| sar_refbuf | buf_loop | ff_hot_lv | fu=8.1625e+06, pm_deg=54.451, gm_db=14.99, ugf_mhz=8.1625, wall_s=1.992, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0579, ng10_err_mv=-2.1688<br>fu=3.4066e+06, pm_deg=49.42, gm_db=28.108, ugf_mhz=3.4066, wall_s=1.501, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0583, ng10_err_mv=-2.1692<br>fu=6.4417e+05, pm_deg=76.601, gm_db=47.48, ugf_mhz=0.64416, wall_s=1.156, ng10r=0.80703, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0495, ng10_err_mv=-2.1604<br>fu=68454, pm_deg=96.255, gm_db=60, ugf_mhz=0.068454, wall_s=2.002, ng10r=0.80699, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0018, ng10_err_mv=-2.1127<br>fu=2.6322e+06, pm_deg=112.98, gm_db=23.038, ugf_mhz=2.6322, wall_s=2.15, ng10r=0.80703, nb3gr=0.80499, ng10_op_mv=-0.11088, ng10_run_mv=2.0487, ng10_err_mv=-2.1596<br>fu=62156, pm_deg=98.002, gm_db=60, ugf_mhz=0.062156, wall_s=1.695, ng10r=0.80699, nb3gr=0.80499, ng10_op_mv=-0.11088, ng10_run_mv=1.9997, ng10_err_mv=-2.1106<br>fu=8.6783e+06, pm_deg=58.488, gm_db=14.229, ugf_mhz=8.6783, wall_s=2.097, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.10693, ng10_run_mv=2.058, ng10_err_mv=-2.1649<br>fu=3.5621e+06, pm_deg=53.329, gm_db=26.666, ugf_mhz=3.5621, wall_s=1.945, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.10693, ng10_run_mv=2.0572, ng10_err_mv=-2.1641<br>fu=6.3789e+05, pm_deg=79.785, gm_db=46.907, ugf_mhz=0.63789, wall_s=2.085, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.10693, ng10_run_mv=2.0506, ng10_err_mv=-2.1575<br>fu=63236, pm_deg=103.87, gm_db=60, ugf_mhz=0.063236, wall_s=2.472, ng10r=0.80699, nb3gr=0.80499, ng10_op_mv=-0.10693, ng10_run_mv=2.0017, ng10_err_mv=-2.1086<br>fu=8.1625e+06, pm_deg=54.451, gm_db=14.99, ugf_mhz=8.1625, wall_s=2.462, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0579, ng10_err_mv=-2.1688<br>fu=3.4066e+06, pm_deg=49.42, gm_db=28.108, ugf_mhz=3.4066, wall_s=1.663, ng10r=0.80704, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0583, ng10_err_mv=-2.1692<br>fu=6.4417e+05, pm_deg=76.601, gm_db=47.48, ugf_mhz=0.64416, wall_s=1.449, ng10r=0.80703, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0495, ng10_err_mv=-2.1604<br>fu=68454, pm_deg=96.255, gm_db=60, ugf_mhz=0.068454, wall_s=2.647, ng10r=0.80699, nb3gr=0.80499, ng10_op_mv=-0.11089, ng10_run_mv=2.0018, ng10_err_mv=-2.1127 | MISSED: buf_pm_stretch 49.4196 deg (at least 50) at ff_hot_lv cref=100p; 4 values from 49.42 to 96.255, 1 outside |
| sar_refbuf | buf_loop | ss_cold_bcs | fu=8.6927e+06, pm_deg=49.68, gm_db=17.472, ugf_mhz=8.6927, wall_s=4.369, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.701, ng10_err_mv=3.694<br>fu=3.7547e+06, pm_deg=40.725, gm_db=31.26, ugf_mhz=3.7547, wall_s=2.641, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.701, ng10_err_mv=3.694<br>fu=8.5982e+05, pm_deg=65.584, gm_db=50.583, ugf_mhz=0.85982, wall_s=1.752, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.701, ng10_err_mv=3.694<br>fu=1.007e+05, pm_deg=89.216, gm_db=60, ugf_mhz=0.1007, wall_s=3.505, ng10r=0.62659, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.7542, ng10_err_mv=3.7473<br>fu=4.9515e+06, pm_deg=89.069, gm_db=21.658, ugf_mhz=4.9515, wall_s=3.089, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069831, ng10_run_mv=-3.7055, ng10_err_mv=3.6985<br>fu=93060, pm_deg=91.686, gm_db=60, ugf_mhz=0.09306, wall_s=3.947, ng10r=0.62658, nb3gr=0.63034, ng10_op_mv=-0.0069831, ng10_run_mv=-3.7566, ng10_err_mv=3.7496<br>fu=9.4206e+06, pm_deg=53.831, gm_db=15.597, ugf_mhz=9.4206, wall_s=2.879, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0040691, ng10_run_mv=-3.7, ng10_err_mv=3.6959<br>fu=4.0035e+06, pm_deg=44.536, gm_db=28.751, ugf_mhz=4.0035, wall_s=2.092, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0040691, ng10_run_mv=-3.7, ng10_err_mv=3.6959<br>fu=8.6861e+05, pm_deg=69.577, gm_db=48.96, ugf_mhz=0.86861, wall_s=1.78, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0040691, ng10_run_mv=-3.7002, ng10_err_mv=3.6961<br>fu=98299, pm_deg=92.214, gm_db=60, ugf_mhz=0.098299, wall_s=2.33, ng10r=0.62659, nb3gr=0.63034, ng10_op_mv=-0.0040691, ng10_run_mv=-3.7538, ng10_err_mv=3.7497<br>fu=8.6927e+06, pm_deg=49.68, gm_db=17.472, ugf_mhz=8.6927, wall_s=2.451, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.701, ng10_err_mv=3.694<br>fu=3.7547e+06, pm_deg=40.725, gm_db=31.26, ugf_mhz=3.7547, wall_s=2.036, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.701, ng10_err_mv=3.694<br>fu=8.5982e+05, pm_deg=65.584, gm_db=50.583, ugf_mhz=0.85982, wall_s=2.59, ng10r=0.62664, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.701, ng10_err_mv=3.694<br>fu=1.007e+05, pm_deg=89.216, gm_db=60, ugf_mhz=0.1007, wall_s=1.804, ng10r=0.62659, nb3gr=0.63034, ng10_op_mv=-0.0069549, ng10_run_mv=-3.7542, ng10_err_mv=3.7473 | MISSED: buf_pm_stretch 40.7246 deg (at least 50) at ss_cold_bcs cref=100p; 4 values from 40.725 to 89.216, 2 outside; buf_pm_centre 40.7246 deg (at least 45) at ss_cold_bcs cref=100p trk=0; 8 values from 40.725 to 92.214, 2 outside |
| sar_refbuf | buf_loop | ff_hot_wcs | fu=7.6071e+06, pm_deg=72.411, gm_db=12.913, ugf_mhz=7.6071, wall_s=2.367, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.724, ng10_err_mv=-3.3734<br>fu=3.3147e+06, pm_deg=55.668, gm_db=26.706, ugf_mhz=3.3147, wall_s=2.36, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.723, ng10_err_mv=-3.3724<br>fu=6.814e+05, pm_deg=75.002, gm_db=47.071, ugf_mhz=0.6814, wall_s=2.938, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.715, ng10_err_mv=-3.3644<br>fu=75303, pm_deg=95.376, gm_db=60, ugf_mhz=0.075303, wall_s=1.989, ng10r=1.0544, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.657, ng10_err_mv=-3.3064<br>fu=2.236e+06, pm_deg=114.33, gm_db=22.146, ugf_mhz=2.236, wall_s=1.649, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.6494, ng10_run_mv=2.713, ng10_err_mv=-3.3624<br>fu=68463, pm_deg=97.116, gm_db=60, ugf_mhz=0.068463, wall_s=2.661, ng10r=1.0544, nb3gr=1.0518, ng10_op_mv=-0.6494, ng10_run_mv=2.656, ng10_err_mv=-3.3054<br>fu=7.9367e+06, pm_deg=76.715, gm_db=12.269, ugf_mhz=7.9367, wall_s=2.086, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.53685, ng10_run_mv=2.723, ng10_err_mv=-3.2599<br>fu=3.4467e+06, pm_deg=59.425, gm_db=26.21, ugf_mhz=3.4467, wall_s=1.604, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.53685, ng10_run_mv=2.722, ng10_err_mv=-3.2588<br>fu=6.7769e+05, pm_deg=78.225, gm_db=45.783, ugf_mhz=0.67769, wall_s=1.467, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.53685, ng10_run_mv=2.713, ng10_err_mv=-3.2498<br>fu=70187, pm_deg=102.68, gm_db=60, ugf_mhz=0.070187, wall_s=2.138, ng10r=1.0544, nb3gr=1.0518, ng10_op_mv=-0.53685, ng10_run_mv=2.657, ng10_err_mv=-3.1938<br>fu=7.6071e+06, pm_deg=72.411, gm_db=12.913, ugf_mhz=7.6071, wall_s=2.515, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.724, ng10_err_mv=-3.3734<br>fu=3.3147e+06, pm_deg=55.668, gm_db=26.706, ugf_mhz=3.3147, wall_s=2.309, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.723, ng10_err_mv=-3.3724<br>fu=6.814e+05, pm_deg=75.002, gm_db=47.071, ugf_mhz=0.6814, wall_s=2.328, ng10r=1.0545, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.715, ng10_err_mv=-3.3644<br>fu=75303, pm_deg=95.376, gm_db=60, ugf_mhz=0.075303, wall_s=2.65, ng10r=1.0544, nb3gr=1.0518, ng10_op_mv=-0.64939, ng10_run_mv=2.657, ng10_err_mv=-3.3064 | met: buf_pm, buf_pm_pad, buf_gm, buf_gm_pad, buf_pm_stretch, buf_pm_pad_stretch, buf_pm_stopped_trk_hi, buf_gm_stopped_trk_hi, buf_hold_ng10, buf_pm_centre, buf_gm_centre |
| sar_refbuf | buf_loop | ff_cold_hv | fu=1.0317e+07, pm_deg=66.91, gm_db=14.006, ugf_mhz=10.317, wall_s=3.146, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1192, ng10_err_mv=0.95123<br>fu=4.5853e+06, pm_deg=49.39, gm_db=27.747, ugf_mhz=4.5853, wall_s=3.322, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1198, ng10_err_mv=0.95183<br>fu=1.0487e+06, pm_deg=68.403, gm_db=47.288, ugf_mhz=1.0487, wall_s=2.887, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1204, ng10_err_mv=0.95243<br>fu=1.2248e+05, pm_deg=93.194, gm_db=60, ugf_mhz=0.12248, wall_s=4.319, ng10r=0.95455, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1741, ng10_err_mv=1.0061<br>fu=4.5152e+06, pm_deg=101.08, gm_db=19.05, ugf_mhz=4.5152, wall_s=1.655, ng10r=0.9546, nb3gr=0.95572, ng10_op_mv=-0.16796, ng10_run_mv=-1.1222, ng10_err_mv=0.95424<br>fu=1.1206e+05, pm_deg=95.523, gm_db=60, ugf_mhz=0.11206, wall_s=2.889, ng10r=0.95455, nb3gr=0.95573, ng10_op_mv=-0.16796, ng10_run_mv=-1.1769, ng10_err_mv=1.0089<br>fu=1.0881e+07, pm_deg=71.471, gm_db=12.204, ugf_mhz=10.881, wall_s=2.755, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.11741, ng10_run_mv=-1.1197, ng10_err_mv=1.0023<br>fu=4.8251e+06, pm_deg=53.272, gm_db=26.275, ugf_mhz=4.8251, wall_s=2.264, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.11741, ng10_run_mv=-1.1197, ng10_err_mv=1.0023<br>fu=1.0532e+06, pm_deg=72.403, gm_db=46.677, ugf_mhz=1.0532, wall_s=2.778, ng10r=0.9546, nb3gr=0.95573, ng10_op_mv=-0.11741, ng10_run_mv=-1.1219, ng10_err_mv=1.0045<br>fu=1.1557e+05, pm_deg=99.638, gm_db=60, ugf_mhz=0.11557, wall_s=1.295, ng10r=0.95455, nb3gr=0.95573, ng10_op_mv=-0.11741, ng10_run_mv=-1.1738, ng10_err_mv=1.0564<br>fu=1.0317e+07, pm_deg=66.91, gm_db=14.006, ugf_mhz=10.317, wall_s=1.88, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1192, ng10_err_mv=0.95123<br>fu=4.5853e+06, pm_deg=49.39, gm_db=27.747, ugf_mhz=4.5853, wall_s=3.256, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1198, ng10_err_mv=0.95183<br>fu=1.0487e+06, pm_deg=68.403, gm_db=47.288, ugf_mhz=1.0487, wall_s=1.785, ng10r=0.95461, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1204, ng10_err_mv=0.95243<br>fu=1.2248e+05, pm_deg=93.194, gm_db=60, ugf_mhz=0.12248, wall_s=1.604, ng10r=0.95455, nb3gr=0.95573, ng10_op_mv=-0.16797, ng10_run_mv=-1.1741, ng10_err_mv=1.0061 | MISSED: buf_pm_stretch 49.3903 deg (at least 50) at ff_cold_hv cref=100p; 4 values from 49.39 to 93.194, 1 outside |
| sar_refbuf | buf_sysoff | ss_cold_hv | sys_offset_mv=-1.1106, wall_s=0.72 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_lv | sys_offset_mv=-0.98048, wall_s=0.63 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ss_cold_bcs | sys_offset_mv=-1.2237, wall_s=0.84 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_hot_wcs | sys_offset_mv=-1.0111, wall_s=0.58 | met: buf_sys_offset |
| sar_refbuf | buf_sysoff | ff_cold_hv | sys_offset_mv=-0.90771, wall_s=0.54 | met: buf_sys_offset |
| sar_refbuf | buf_step | ss_cold_hv | iq0=6.4402e-05, vfin_r=0.89901, tl_r=2.1222e-06, vfin_f=0.69902, err_end=9.9935e-05, tl_f=7.1155e-06, iq1=6.4619e-05, vsh=0.87225, vrp=0.87257, ib=1.695e-06, shr=-0.0034008, shf=-0.00031452, dmx=0.31914, icmax=0.00011938, icmin=-8.938e-05, t_rise_us=0.12219, t_fall_us=0.11552, t_settle_us=0.12219, m10_shift_mv=-0.3145, m10_shift_rise_mv=-3.4008, m10_shift_fall_mv=-0.31452, ng10_nb3_max_mv=319.14, m10_iq_ua=6.997, iq0_ua=64.402, iq_change_ua=0.21706, iq_change_pct=0.33704, isrc_pk_ua=119.38, isnk_pk_ua=89.38, wall_s=22.11<br>iq0=6.4211e-05, vfin_r=0.89903, tl_r=6.694e-06, vfin_f=0.69905, err_end=5.2953e-05, tl_f=9.1291e-05, iq1=6.4655e-05, vsh=0.87213, vrp=0.87257, ib=1.695e-06, shr=-0.0038924, shf=-5.4687e-05, dmx=0.53061, icmax=0.0006308, icmin=-0.0008594, t_rise_us=4.694, t_fall_us=9.2907, t_settle_us=9.2907, m10_shift_mv=-0.4361, m10_shift_rise_mv=-3.8924, m10_shift_fall_mv=-0.054687, ng10_nb3_max_mv=530.61, m10_iq_ua=7.2232, iq0_ua=64.211, iq_change_ua=0.4433, iq_change_pct=0.69038, isrc_pk_ua=630.79, isnk_pk_ua=859.4, wall_s=57.66 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_lv | iq0=0.00012154, vfin_r=0.89664, tl_r=2.1019e-06, vfin_f=0.69906, err_end=5.8125e-05, tl_f=7.1383e-06, iq1=0.00012165, vsh=0.80803, vrp=0.8051, ib=3.6081e-06, shr=-0.00056131, shf=0.0029251, dmx=0.35212, icmax=0.0001156, icmin=-0.00011939, t_rise_us=0.10186, t_fall_us=0.13831, t_settle_us=0.13831, m10_shift_mv=2.9274, m10_shift_rise_mv=-0.56131, m10_shift_fall_mv=2.9251, ng10_nb3_max_mv=352.12, m10_iq_ua=14.535, iq0_ua=121.54, iq_change_ua=0.1025, iq_change_pct=0.084331, isrc_pk_ua=115.6, isnk_pk_ua=119.39, wall_s=16.31<br>iq0=0.00012023, vfin_r=0.89658, tl_r=2.9042e-05, vfin_f=0.69944, err_end=0.00052563, tl_f=9.6447e-05, iq1=0.00012129, vsh=0.80923, vrp=0.8051, ib=3.6081e-06, shr=-0.037211, shf=0.0068999, dmx=0.39376, icmax=0.00018453, icmin=-0.00030307, t_rise_us=27.043, t_fall_us=14.447, t_settle_us=27.043, m10_shift_mv=4.1262, m10_shift_rise_mv=-37.211, m10_shift_fall_mv=6.8999, ng10_nb3_max_mv=393.76, m10_iq_ua=15.5, iq0_ua=120.23, iq_change_ua=1.0678, iq_change_pct=0.88816, isrc_pk_ua=184.53, isnk_pk_ua=303.07, wall_s=57.08 | MISSED: buf_settle_10n 27.0425 us (at most 20) at ff_hot_lv cref=10n |
| sar_refbuf | buf_step | ss_cold_bcs | iq0=6.7204e-05, vfin_r=0.89905, tl_r=2.0894e-06, vfin_f=0.69908, err_end=0.00013463, tl_f=7.1122e-06, iq1=6.7523e-05, vsh=0.6287, vrp=0.63035, ib=1.9987e-06, shr=-0.0055419, shf=-0.0016581, dmx=0.38289, icmax=0.00014935, icmin=-0.00014742, t_rise_us=0.089444, t_fall_us=0.11217, t_settle_us=0.11217, m10_shift_mv=-1.6581, m10_shift_rise_mv=-5.5419, m10_shift_fall_mv=-1.6581, ng10_nb3_max_mv=382.89, m10_iq_ua=8.3137, iq0_ua=67.204, iq_change_ua=0.31911, iq_change_pct=0.47484, isrc_pk_ua=149.35, isnk_pk_ua=147.42, wall_s=11.83<br>iq0=6.7406e-05, vfin_r=0.89909, tl_r=6.7472e-06, vfin_f=0.69904, err_end=0.0001674, tl_f=9.1684e-05, iq1=6.7546e-05, vsh=0.62862, vrp=0.63035, ib=1.9987e-06, shr=-0.0061544, shf=-0.0013502, dmx=0.52468, icmax=0.00061328, icmin=-0.00055082, t_rise_us=4.7472, t_fall_us=9.6838, t_settle_us=9.6838, m10_shift_mv=-1.7361, m10_shift_rise_mv=-6.1544, m10_shift_fall_mv=-1.3502, ng10_nb3_max_mv=524.68, m10_iq_ua=8.1352, iq0_ua=67.406, iq_change_ua=0.14056, iq_change_pct=0.20853, isrc_pk_ua=613.28, isnk_pk_ua=550.82, wall_s=56.52 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_hot_wcs | iq0=0.00011249, vfin_r=0.89834, tl_r=2.1173e-06, vfin_f=0.69861, err_end=2.4114e-05, tl_f=7.1257e-06, iq1=0.00011253, vsh=1.0554, vrp=1.0519, ib=2.9809e-06, shr=0.00081649, shf=0.0035176, dmx=0.3459, icmax=0.00012395, icmin=-0.00010567, t_rise_us=0.11733, t_fall_us=0.12569, t_settle_us=0.12569, m10_shift_mv=3.52, m10_shift_rise_mv=0.81649, m10_shift_fall_mv=3.5176, ng10_nb3_max_mv=345.9, m10_iq_ua=11.962, iq0_ua=112.49, iq_change_ua=0.0386, iq_change_pct=0.034315, isrc_pk_ua=123.95, isnk_pk_ua=105.67, wall_s=20.85<br>iq0=0.00011113, vfin_r=0.89831, tl_r=2.1767e-05, vfin_f=0.69905, err_end=0.00057744, tl_f=9.4886e-05, iq1=0.00011229, vsh=1.0563, vrp=1.0519, ib=2.9809e-06, shr=-0.016919, shf=0.0065244, dmx=0.42849, icmax=0.00018096, icmin=-0.00051104, t_rise_us=19.767, t_fall_us=12.886, t_settle_us=19.767, m10_shift_mv=4.398, m10_shift_rise_mv=-16.919, m10_shift_fall_mv=6.5244, ng10_nb3_max_mv=428.49, m10_iq_ua=13.086, iq0_ua=111.12, iq_change_ua=1.1626, iq_change_pct=1.0462, isrc_pk_ua=180.96, isnk_pk_ua=511.04, wall_s=54.88 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_refbuf | buf_step | ff_cold_hv | iq0=8.8438e-05, vfin_r=0.89905, tl_r=2.0768e-06, vfin_f=0.69906, err_end=0.00013707, tl_f=7.0756e-06, iq1=8.8825e-05, vsh=0.95619, vrp=0.95573, ib=2.2766e-06, shr=-0.002446, shf=0.00046357, dmx=0.35303, icmax=0.00016313, icmin=-0.00013244, t_rise_us=0.076751, t_fall_us=0.075605, t_settle_us=0.076751, m10_shift_mv=0.4635, m10_shift_rise_mv=-2.446, m10_shift_fall_mv=0.46357, ng10_nb3_max_mv=353.03, m10_iq_ua=9.4937, iq0_ua=88.438, iq_change_ua=0.38721, iq_change_pct=0.43783, isrc_pk_ua=163.13, isnk_pk_ua=132.44, wall_s=13.05<br>iq0=8.7879e-05, vfin_r=0.89908, tl_r=7.8275e-06, vfin_f=0.69917, err_end=1.198e-05, tl_f=9.1796e-05, iq1=8.8835e-05, vsh=0.95619, vrp=0.95573, ib=2.2766e-06, shr=-0.0029929, shf=0.00071526, dmx=0.46349, icmax=0.00045755, icmin=-0.0010519, t_rise_us=5.8274, t_fall_us=9.7957, t_settle_us=9.7957, m10_shift_mv=0.4583, m10_shift_rise_mv=-2.9929, m10_shift_fall_mv=0.71526, ng10_nb3_max_mv=463.49, m10_iq_ua=10.063, iq0_ua=87.879, iq_change_ua=0.95606, iq_change_pct=1.0879, isrc_pk_ua=457.55, isnk_pk_ua=1051.9, wall_s=35.51 | met: buf_settle_20p, buf_settle_10n, buf_iq_step |
| sar_bias | bias_start | ss_cold_hv | ifin=1.6945e-06..1.6974e-06, tlast=1.8386e-06..8.9926e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=1.6945, wall_s=200.85 | met: bias_start |
| sar_bias | bias_start | ff_hot_lv | ifin=3.6061e-06..3.6064e-06, tlast=1.8454e-06..8.771e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=3.6064, wall_s=19.945 | met: bias_start |
| sar_bias | bias_start | ss_cold_bcs | ifin=1.9977e-06..1.9977e-06, tlast=1.872e-06..9.137e-05, t_fast_us=0, t_slow_us=0.36978, t_start_us=0.36978, ibias_ua=1.9977, wall_s=17.885 | met: bias_start |
| sar_bias | bias_start | ff_hot_wcs | ifin=2.9799e-06..2.9813e-06, tlast=1.818e-06..8.634e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=2.9799, wall_s=112.34 | met: bias_start |
| sar_bias | bias_start | ff_cold_hv | ifin=2.2758e-06..2.276e-06, tlast=1.8219e-06..8.7928e-05, t_fast_us=0, t_slow_us=0, t_start_us=0, ibias_ua=2.276, wall_s=115.78 | met: bias_start |
| sar_clkdet | clkdet | ss_cold_hv | hold_op_hi_v=1.32, hold_op_lo_v=1.32, det_op_hi_v=1.1568, det_op_lo_v=1.1568, hold_op_v=1.32, te_hi=1.9751e-05, th_hi=2.5989e-05, te_lo=5.0001e-05, th_lo=5.6115e-05, t_hold_hi_us=6.238, t_hold_lo_us=6.1149, tx_hi=2.5987e-05, tx_lo=5.6114e-05, dtr_hi=0.22353, dtr_lo=0.22354, vs_end=0.20843, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=6.1649e-06, hf_b=3.6207e-05, hf_c=6.7953e-05, trst=7.451e-05, thr=7.4512e-05, t_rst_hold_ns=1.53, tr_d=7.7751e-05, hf_d=7.7914e-05, n_release_a=1, n_release_b=1, n_release_c=1 and 33 more | met: clkdet_detect_hi, clkdet_detect_lo, clkdet_running, clkdet_release, clkdet_current |
| sar_clkdet | clkdet | ff_hot_lv | hold_op_hi_v=1.08, hold_op_lo_v=1.08, det_op_hi_v=0.94854, det_op_lo_v=0.94855, hold_op_v=1.08, te_hi=1.9751e-05, th_hi=2.512e-05, te_lo=5.0001e-05, th_lo=5.5365e-05, t_hold_hi_us=5.3696, t_hold_lo_us=5.3642, tx_hi=2.5119e-05, tx_lo=5.5363e-05, dtr_hi=0.40894, dtr_lo=0.40894, vs_end=0.39082, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=6.0915e-06, hf_b=3.6092e-05, hf_c=6.7841e-05, trst=7.451e-05, thr=7.4511e-05, t_rst_hold_ns=1.28, tr_d=7.7751e-05, hf_d=7.784e-05, n_release_a=1, n_release_b=1, n_release_c=1 and 33 more | MISSED: clkdet_current 1.34727 uA (at most 1) at ff_hot_lv |
| sar_clkdet | clkdet | ss_cold_bcs | hold_op_hi_v=1.08, hold_op_lo_v=1.08, det_op_hi_v=0.94373, det_op_lo_v=0.94373, hold_op_v=1.08, te_hi=1.9751e-05, th_hi=2.4463e-05, te_lo=5.0001e-05, th_lo=5.4632e-05, t_hold_hi_us=4.7128, t_hold_lo_us=4.6316, tx_hi=2.446e-05, tx_lo=5.4629e-05, dtr_hi=0.21512, dtr_lo=0.21511, vs_end=0.19989, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=6.137e-06, hf_b=3.615e-05, hf_c=6.7896e-05, trst=7.451e-05, thr=7.4513e-05, t_rst_hold_ns=2.88, tr_d=7.7751e-05, hf_d=7.7886e-05, n_release_a=1, n_release_b=1, n_release_c=1 and 33 more | met: clkdet_detect_hi, clkdet_detect_lo, clkdet_running, clkdet_release, clkdet_current |
| sar_clkdet | clkdet | ff_hot_wcs | hold_op_hi_v=1.32, hold_op_lo_v=1.32, det_op_hi_v=1.1661, det_op_lo_v=1.1662, hold_op_v=1.32, te_hi=1.9751e-05, th_hi=2.6748e-05, te_lo=5.0001e-05, th_lo=5.6981e-05, t_hold_hi_us=6.9976, t_hold_lo_us=6.9803, tx_hi=2.6747e-05, tx_lo=5.698e-05, dtr_hi=0.41871, dtr_lo=0.41871, vs_end=0.40007, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=6.1116e-06, hf_b=3.614e-05, hf_c=6.7885e-05, trst=7.451e-05, thr=7.4511e-05, t_rst_hold_ns=1.19, tr_d=7.7751e-05, hf_d=7.7861e-05, n_release_a=1, n_release_b=1, n_release_c=1 and 33 more | MISSED: clkdet_current 1.16766 uA (at most 1) at ff_hot_wcs |
| sar_clkdet | clkdet | ff_cold_hv | hold_op_hi_v=1.32, hold_op_lo_v=1.32, det_op_hi_v=1.1785, det_op_lo_v=1.1785, hold_op_v=1.32, te_hi=1.9751e-05, th_hi=2.3667e-05, te_lo=5.0001e-05, th_lo=5.3863e-05, t_hold_hi_us=3.9165, t_hold_lo_us=3.8625, tx_hi=2.3666e-05, tx_lo=5.3862e-05, dtr_hi=0.27192, dtr_lo=0.27193, vs_end=0.25538, tr_a=6.0005e-06, tr_b=3.6001e-05, tr_c=6.7751e-05, hf_a=6.1081e-06, hf_b=3.6118e-05, hf_c=6.7866e-05, trst=7.451e-05, thr=7.4511e-05, t_rst_hold_ns=1.07, tr_d=7.7751e-05, hf_d=7.7858e-05, n_release_a=1, n_release_b=1, n_release_c=1 and 33 more | met: clkdet_detect_hi, clkdet_detect_lo, clkdet_running, clkdet_release, clkdet_current |
| sar_comp | cmp_noise | ss_cold_hv | tck2=6.7703e-08, tck3=1.302e-07, tdp2=6.8099e-08, tdn2=6.8102e-08, tdp3=1.306e-07, tdn3=1.306e-07, tp2=6.8958e-08, tn3=1.3146e-07, vp2=1.32, vn3=1.32, iavg=-2.9976e-06, t_int_ps=397.56, vn_mv_rms=0.18423, t_dec_ns=1.2549, p_uw=3.9568, cmp_ok=1, wall_s=17.4 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_lv | tck2=6.7701e-08, tck3=1.302e-07, tdp2=6.8011e-08, tdn2=6.8012e-08, tdp3=1.3051e-07, tdn3=1.3051e-07, tp2=6.8547e-08, tn3=1.3105e-07, vp2=1.08, vn3=1.08, iavg=-2.7753e-06, t_int_ps=310.67, vn_mv_rms=0.28507, t_dec_ns=0.8463, p_uw=2.9973, cmp_ok=1, wall_s=16.74 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ss_cold_bcs | tck2=6.7743e-08, tck3=1.3024e-07, tdp2=6.8229e-08, tdn2=6.8234e-08, tdp3=1.3073e-07, tdn3=1.3073e-07, tp2=6.9343e-08, tn3=1.3184e-07, vp2=1.08, vn3=1.08, iavg=-2.2972e-06, t_int_ps=488, vn_mv_rms=0.18016, t_dec_ns=1.5996, p_uw=2.481, cmp_ok=1, wall_s=21.51 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_hot_wcs | tck2=6.7678e-08, tck3=1.3018e-07, tdp2=6.7953e-08, tdn2=6.7954e-08, tdp3=1.3045e-07, tdn3=1.3045e-07, tp2=6.843e-08, tn3=1.3093e-07, vp2=1.32, vn3=1.32, iavg=-3.5269e-06, t_int_ps=276.25, vn_mv_rms=0.28763, t_dec_ns=0.75201, p_uw=4.6555, cmp_ok=1, wall_s=16.24 | met: cmp_noise, cmp_decision, cmp_power |
| sar_comp | cmp_noise | ff_cold_hv | tck2=6.7679e-08, tck3=1.3018e-07, tdp2=6.7903e-08, tdn2=6.7904e-08, tdp3=1.304e-07, tdn3=1.304e-07, tp2=6.8355e-08, tn3=1.3085e-07, vp2=1.32, vn3=1.32, iavg=-2.9836e-06, t_int_ps=223.91, vn_mv_rms=0.20299, t_dec_ns=0.67532, p_uw=3.9383, cmp_ok=1, wall_s=14.45 | met: cmp_noise, cmp_decision, cmp_power |
| sar_phases | phases | ss_cold_hv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5638e-06, t_cm=2.5645e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3141e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.61, gap_in_cm_ns=0.713, min_gap_ns=0.61, first_dac_gap_ns=154.79, track_gap_ns=0.736, clkc_high_ns=31.24, smp_to_top_ns=0.118, wall_s=39.71 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_lv | t_smp=2.563e-06, t_top=2.5632e-06, t_in=2.5639e-06, t_cm=2.5647e-06, t_en=2.7193e-06, t_cmf=2.3134e-06, t_inr=2.3143e-06, t_ck1=2.6878e-06, t_ck2=2.719e-06, gap_top_in_ns=0.721, gap_in_cm_ns=0.808, min_gap_ns=0.721, first_dac_gap_ns=154.58, track_gap_ns=0.852, clkc_high_ns=31.228, smp_to_top_ns=0.125, wall_s=34.51 | met: phases_order, phases_first_dac |
| sar_phases | phases | ss_cold_bcs | t_smp=2.5631e-06, t_top=2.5633e-06, t_in=2.5643e-06, t_cm=2.5654e-06, t_en=2.7193e-06, t_cmf=2.3137e-06, t_inr=2.3149e-06, t_ck1=2.6878e-06, t_ck2=2.7191e-06, gap_top_in_ns=0.947, gap_in_cm_ns=1.144, min_gap_ns=0.947, first_dac_gap_ns=153.94, track_gap_ns=1.178, clkc_high_ns=31.223, smp_to_top_ns=0.196, wall_s=31.95 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_hot_wcs | t_smp=2.563e-06, t_top=2.5631e-06, t_in=2.5636e-06, t_cm=2.5642e-06, t_en=2.7192e-06, t_cmf=2.3133e-06, t_inr=2.3139e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.544, gap_in_cm_ns=0.602, min_gap_ns=0.544, first_dac_gap_ns=155, track_gap_ns=0.635, clkc_high_ns=31.235, smp_to_top_ns=0.09, wall_s=34.01 | met: phases_order, phases_first_dac |
| sar_phases | phases | ff_cold_hv | t_smp=2.563e-06, t_top=2.5631e-06, t_in=2.5635e-06, t_cm=2.564e-06, t_en=2.7192e-06, t_cmf=2.3132e-06, t_inr=2.3138e-06, t_ck1=2.6877e-06, t_ck2=2.719e-06, gap_top_in_ns=0.443, gap_in_cm_ns=0.506, min_gap_ns=0.443, first_dac_gap_ns=155.21, track_gap_ns=0.532, clkc_high_ns=31.237, smp_to_top_ns=0.082, wall_s=34.59 | met: phases_order, phases_first_dac |
| sar_sampler | sampler_ron | ss_cold_hv | ctot_pf=1.9326, ron_tg_min=32.792, ron_tg_max=92.624, ron_path_min=66.075, ron_path_max=193.5, dron_tg_ohm=59.831, dron_path_ohm=127.42, ctot_dron_tg_ns=0.11563, ctot_dron_ns=0.24626, wall_s=2.96 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_lv | ctot_pf=1.9879, ron_tg_min=67.48, ron_tg_max=116.1, ron_path_min=135.76, ron_path_max=237.36, dron_tg_ohm=48.618, dron_path_ohm=101.6, ctot_dron_tg_ns=0.096649, ctot_dron_ns=0.20198, wall_s=2.71 | met: sampler_ron |
| sar_sampler | sampler_ron | ss_cold_bcs | ctot_pf=1.6995, ron_tg_min=39.072, ron_tg_max=203.9, ron_path_min=79.431, ron_path_max=449.37, dron_tg_ohm=164.82, dron_path_ohm=369.94, ctot_dron_tg_ns=0.28013, ctot_dron_ns=0.62873, wall_s=2.06 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_hot_wcs | ctot_pf=2.1462, ron_tg_min=57.555, ron_tg_max=84.302, ron_path_min=115.67, ron_path_max=170.47, dron_tg_ohm=26.748, dron_path_ohm=54.799, ctot_dron_tg_ns=0.057406, ctot_dron_ns=0.11761, wall_s=2.12 | met: sampler_ron |
| sar_sampler | sampler_ron | ff_cold_hv | ctot_pf=1.7448, ron_tg_min=32.094, ron_tg_max=59.987, ron_path_min=64.282, ron_path_max=123.42, dron_tg_ohm=27.894, dron_path_ohm=59.142, ctot_dron_tg_ns=0.048668, ctot_dron_ns=0.10319, wall_s=1.64 | met: sampler_ron |
| sar_cmbuf | cmbuf_kick | ss_cold_hv | v0=0.40065, vlk=0.39992, pk=0.41829, vs=0.40061..0.40073, vt0=0.54053, vtpk=0.5776, vtmin=0.54008, vts=0.54011, vsm=0.40081, vb=0.40067, smx=0.40265, sfin=0.40265, t90=4.5358e-06, vcmt_off_mv=0.5339, vcmt_pk_mv=37.067, vcmt_min_mv=-0.4535, vcmt_samp_dev_mv=-0.421, vcm_off_mv=0.6491, kick_pk_mv=17.643, strobe_dev_mv=0.0806, samp_dev_mv=0.1562, leak_dev_mv=-0.7281, step_ovs_pct=0, step_t90_ns=35.829 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_lv | v0=0.39956, vlk=0.39869, pk=0.42103, vs=0.39958..0.39966, vt0=0.53937, vtpk=0.58193, vtmin=0.53845, vts=0.53847, vsm=0.39976, vb=0.39957, smx=0.40156, sfin=0.40156, t90=4.5494e-06, vcmt_off_mv=-0.6344, vcmt_pk_mv=42.564, vcmt_min_mv=-0.9156, vcmt_samp_dev_mv=-0.891, vcm_off_mv=-0.4371, kick_pk_mv=21.466, strobe_dev_mv=0.099, samp_dev_mv=0.1977, leak_dev_mv=-0.8698, step_ovs_pct=0, step_t90_ns=49.402 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ss_cold_bcs | v0=0.40066, vlk=0.40004, pk=0.42228, vs=0.40065..0.40074, vt0=0.5408, vtpk=0.58231, vtmin=0.54009, vts=0.54013, vsm=0.40083, vb=0.40067, smx=0.40266, sfin=0.40266, t90=4.5328e-06, vcmt_off_mv=0.8049, vcmt_pk_mv=41.508, vcmt_min_mv=-0.7113, vcmt_samp_dev_mv=-0.6751, vcm_off_mv=0.6638, kick_pk_mv=21.611, strobe_dev_mv=0.0795, samp_dev_mv=0.1649, leak_dev_mv=-0.6272, step_ovs_pct=0, step_t90_ns=32.772 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_hot_wcs | v0=0.39959, vlk=0.39856, pk=0.41699, vs=0.39964..0.39984, vt0=0.53934, vtpk=0.5788, vtmin=0.5387, vts=0.53871, vsm=0.39979, vb=0.39962, smx=0.40159, sfin=0.40159, t90=4.5537e-06, vcmt_off_mv=-0.6641, vcmt_pk_mv=39.465, vcmt_min_mv=-0.6398, vcmt_samp_dev_mv=-0.6222, vcm_off_mv=-0.4083, kick_pk_mv=17.396, strobe_dev_mv=0.2478, samp_dev_mv=0.1937, leak_dev_mv=-1.0346, step_ovs_pct=0, step_t90_ns=53.654 | met: vcm_follower_kick, vcmt_follower_kick |
| sar_cmbuf | cmbuf_kick | ff_cold_hv | v0=0.4003, vlk=0.39985, pk=0.42192, vs=0.40035..0.40049, vt0=0.54014, vtpk=0.57786, vtmin=0.53892, vts=0.53968, vsm=0.40041, vb=0.4003, smx=0.40239, sfin=0.40229, t90=4.5236e-06, vcmt_off_mv=0.1404, vcmt_pk_mv=37.716, vcmt_min_mv=-1.2208, vcmt_samp_dev_mv=-0.4637, vcm_off_mv=0.297, kick_pk_mv=21.621, strobe_dev_mv=0.1898, samp_dev_mv=0.1134, leak_dev_mv=-0.4466, step_ovs_pct=4.874, step_t90_ns=23.594 | met: vcm_follower_kick, vcmt_follower_kick |
| whole converter | tconv | ss_cold_hv | tdone=2.0736e-06, b9=1.32, b8=1.32, b7=2.8006e-09, b6=2.8006e-09, b5=2.8006e-09, b4=2.8006e-09, b3=2.8006e-09, b2=2.8006e-09, b1=2.8006e-09, b0=1.32, code=769, wall_s=147.43 | met: tconv_window |
| whole converter | tconv | ff_hot_lv | tdone=2.0735e-06, b9=1.08, b8=9.4457e-06, b7=1.08, b6=1.08, b5=1.08, b4=1.08, b3=1.08, b2=1.08, b1=9.4457e-06, b0=1.08, code=765, wall_s=151.64 | met: tconv_window |
| whole converter | tconv | ss_cold_bcs | tdone=2.0738e-06, b9=1.08, b8=1.08, b7=1.1593e-09, b6=1.1593e-09, b5=1.1593e-09, b4=1.1593e-09, b3=1.1593e-09, b2=1.1593e-09, b1=1.1593e-09, b0=1.1593e-09, code=768, wall_s=152.04 | met: tconv_window |
| whole converter | tconv | ff_hot_wcs | tdone=2.0734e-06, b9=1.32, b8=9.0391e-06, b7=1.32, b6=1.32, b5=1.32, b4=1.32, b3=1.32, b2=1.32, b1=1.32, b0=9.0391e-06, code=766, wall_s=161.08 | met: tconv_window |
| whole converter | tconv | ff_cold_hv | tdone=2.0734e-06, b9=1.32, b8=1.32, b7=5.3437e-08, b6=5.3437e-08, b5=5.3437e-08, b4=5.3437e-08, b3=5.3437e-08, b2=5.3437e-08, b1=5.3437e-08, b0=5.3437e-08, code=768, wall_s=183.77 | met: tconv_window |
