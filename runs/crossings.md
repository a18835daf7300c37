# Crossings

Run on 2026-12-25 by `make crossings` (`signoff sim crossings/valset_crossings.toml BENCH --corner C` for each bench
and crossing), with the core extracted from its layout and the other blocks as schematics. The
corners are defined in the crossings configuration.
A bench's rows are judged by signoff against the locked limits; 'missed' and 'run failed' are
kept as they came. A block bench with no row reads 'ok' when it ran and printed its figures.

| Bench | Crossing | Minutes | State | Figures and rows |
|---|---|---|---|---|
| zcd | ff_hot_lowv | 0.4 | ok | vtu=0.001286, vtd=-0.0013077, tx1=8.0114e-09, tz1=8.3289e-09, tx2=1.6011e-08, tz2=1.634e-08, tx3=2.6024e-08, tz3=2.6483e-08, tl1=8.0113e-09, tlz=8.3298e-09, tu1=8.0116e-09, tuz=8.3283e-09, tc1=1.7143e-08, te1=2.3021e-09, tq1=2.4862e-09, c_pre=0.45768, c_post=0.8905, vsup=1.08, mz_max=0.0012556, qz_off=2.9546e-05, iq_on=0.0011623, im_on=0.0009898, iq_s1=9.4868e-05, iq_off=6.1469e-07, delay_ns=0.31746, delay_fall_ns=0.32902, delay_slow_ns=0.45873, delay_cm065_ns=0.31853, delay_cm075_ns=0.31677, hyst_mv=2.5937 and 10 more |
| zcd | ss_cold_highv | 0.4 | ok | vtu=0.00062972, vtd=-0.00066916, tx1=8.0117e-09, tz1=8.334e-09, tx2=1.6012e-08, tz2=1.6331e-08, tx3=2.6025e-08, tz3=2.6443e-08, tl1=8.0113e-09, tlz=8.3372e-09, tu1=8.0119e-09, tuz=8.3325e-09, tc1=1.6333e-08, te1=2.2926e-09, tq1=2.4733e-09, c_pre=0.40057, c_post=1.3185, vsup=1.32, mz_max=0.0010459, qz_off=2.3274e-05, iq_on=0.0011694, im_on=0.00089221, iq_s1=8.0778e-05, iq_off=3.005e-07, delay_ns=0.32226, delay_fall_ns=0.31969, delay_slow_ns=0.41854, delay_cm065_ns=0.32588, delay_cm075_ns=0.32057, hyst_mv=1.2989 and 10 more |
| zcd | ss_bcs_hot | 0.4 | ok | vtu=0.0026851, vtd=0.0005121, tx1=8.0105e-09, tz1=8.4281e-09, tx2=1.6011e-08, tz2=1.6403e-08, tx3=2.6023e-08, tz3=2.6721e-08, tl1=8.0102e-09, tlz=8.4344e-09, tu1=8.0106e-09, tuz=8.4246e-09, tc1=2.1331e-08, te1=2.4339e-09, tq1=2.828e-09, c_pre=0.49091, c_post=0.63723, vsup=1.08, mz_max=0.0010115, qz_off=3.0502e-05, iq_on=0.00092851, im_on=0.00084154, iq_s1=8.4039e-05, iq_off=3.6336e-07, delay_ns=0.41758, delay_fall_ns=0.39235, delay_slow_ns=0.69881, delay_cm065_ns=0.42422, delay_cm075_ns=0.41399, hyst_mv=2.173 and 10 more |
| zcd | ff_wcs_cold | 0.5 | ok | vtu=0.00060793, vtd=-0.00084897, tx1=8.0128e-09, tz1=8.3092e-09, tx2=1.6013e-08, tz2=1.6313e-08, tx3=2.6026e-08, tz3=2.6406e-08, tl1=8.0126e-09, tlz=8.3098e-09, tu1=8.013e-09, tuz=8.3087e-09, tc1=1.5698e-08, te1=2.225e-09, tq1=2.3307e-09, c_pre=0.26121, c_post=1.3163, vsup=1.32, mz_max=0.00065853, qz_off=4.8629e-05, iq_on=0.0013823, im_on=0.0010002, iq_s1=9.0549e-05, iq_off=4.0446e-07, delay_ns=0.29639, delay_fall_ns=0.29991, delay_slow_ns=0.38019, delay_cm065_ns=0.29719, delay_cm075_ns=0.29572, hyst_mv=1.4569 and 10 more |
| subadc | ff_hot_lowv | 2.3 | ok | vdv=1.08, vin=-0.4..0.4, tf=4.8124e-08..4.6481e-06, kx1=3.4867e-06..0.035647, kx2=-0.035524..-4.7225e-06, kx3=-0.046723..-0.043023, kx4=-0.034756..0.034768, dpa=4.7041e-06..1.08, dpb=4.7076e-06..1.08, dna=4.6967e-06..1.08, dnb=4.7076e-06..1.08, dira=1.7769e-05..1.08, dirb=1.9848e-05..1.08, tx=9.8697e-08..4.1988e-06, ia=-1.7281e-05, id=-1.2423e-05, irp=-1.1043e-05, irn=1.1037e-05, t_dec_ns=0.8376, t_dec_max_ns=1.0182, thr_err_mv=3.5, thr_p2_mv=197.5, thr_p1_mv=98.25, thr_0_mv=0, thr_m1_mv=-98.25, thr_m2_mv=-196.5, codes_ok=1, i_avg_ua=29.703, i_vdda_ua=17.281, i_vddd_ua=12.423 and 5 more |
| subadc | ss_cold_highv | 2.6 | ok | vdv=1.32, vin=-0.4..0.4, tf=4.8127e-08..4.6481e-06, kx1=2.5309e-05..0.030484, kx2=-0.03051..-2.6021e-05, kx3=-0.035517..-0.027557, kx4=-0.030388..0.030358, dpa=-1.2826e-09..1.32, dpb=3.5153e-09..1.32, dna=-1.0677e-08..1.32, dnb=3.5153e-09..1.32, dira=-2.1154e-06..1.32, dirb=6.6877e-08..1.32, tx=9.8705e-08..4.0488e-06, ia=-1.61e-05, id=-1.335e-05, irp=-9.2276e-06, irn=9.2179e-06, t_dec_ns=0.8433, t_dec_max_ns=0.84, thr_err_mv=4.5, thr_p2_mv=204.5, thr_p1_mv=102.5, thr_0_mv=0, thr_m1_mv=-102.5, thr_m2_mv=-204.5, codes_ok=1, i_avg_ua=29.45, i_vdda_ua=16.1, i_vddd_ua=13.35 and 5 more |
| subadc | ss_bcs_hot | 2.4 | ok | vdv=1.08, vin=-0.4..0.4, tf=4.8157e-08..4.6482e-06, kx1=1.2186e-05..0.028498, kx2=-0.028504..-1.2187e-05, kx3=-0.034083..-0.028276, kx4=-3.7993e-06..4.0442e-06, dpa=-2.759e-06..1.08, dpb=8.9727e-08..1.08, dna=3.334e-08..1.08, dnb=8.9727e-08..1.08, dira=-0.00019708..1.08, dirb=4.5729e-07..1.08, tx=9.9059e-08..3.8993e-06, ia=-1.4995e-05, id=-1.0562e-05, irp=-1.1043e-05, irn=1.1037e-05, t_dec_ns=1.3621, t_dec_max_ns=1.346, thr_err_mv=13, thr_p2_mv=187, thr_p1_mv=96.5, thr_0_mv=0, thr_m1_mv=-96.5, thr_m2_mv=-187, codes_ok=0, i_avg_ua=25.557, i_vdda_ua=14.995, i_vddd_ua=10.562 and 5 more |
| subadc | ff_wcs_cold | 2.6 | ok | vdv=1.32, vin=-0.4..0.4, tf=4.8107e-08..4.6481e-06, kx1=1.9831e-05..0.038547, kx2=-0.038571..-2.1074e-05, kx3=-0.048857..-0.043338, kx4=-0.01352..0.013505, dpa=8.8163e-08..1.32, dpb=9.469e-08..1.32, dna=7.2305e-08..1.32, dnb=9.469e-08..1.32, dira=4.5703e-07..1.32, dirb=5.1239e-07..1.32, tx=9.8496e-08..3.8485e-06, ia=-1.8273e-05, id=-1.4904e-05, irp=-9.2278e-06, irn=9.2177e-06, t_dec_ns=0.562, t_dec_max_ns=0.576, thr_err_mv=13, thr_p2_mv=213, thr_p1_mv=103.5, thr_0_mv=0, thr_m1_mv=-103.5, thr_m2_mv=-213, codes_ok=0, i_avg_ua=33.177, i_vdda_ua=18.273, i_vddd_ua=14.904 and 5 more |
| seq | ff_hot_lowv | 0.7 | ok | vh=0.54, t_p2=8.0651e-09, t_zcd=1.3333e-08, t_ls1=1.3499e-08, t_comp1=1.3853e-08, t_enz=1.3894e-08, t_cf=8.2579e-09, t_p1=3.1557e-08, t_lsc=3.2104e-08, t_fr=1.3473e-08, t_ff=1.4365e-08, t_lz=1.3655e-08, zcd_wrong=1.08, ls_pre=0.002937, comp_d=0.00026837, enz_pre=1.0793, en1_p2=1.0779, ls_held=1.0654, en1_gap=0.00011764, ls_p1=0.0029768, comp_p1=1.0319, enz_p1=4.2036e-05, enz_p1e=1.08, t_ck4=5.0373e-08, t_ls2=5.0823e-08, t_comp2=5.1173e-08, ls_tmo=0.00012715, q_conv=-2.1136e-12, i_p1=-7.9787e-06, ls_delay_ns=0.16579 and 11 more |
| seq | ss_cold_highv | 0.9 | ok | vh=0.66, t_p2=8.0633e-09, t_zcd=1.3333e-08, t_ls1=1.3481e-08, t_comp1=1.3803e-08, t_enz=1.3857e-08, t_cf=8.2436e-09, t_p1=3.1556e-08, t_lsc=3.2075e-08, t_fr=1.3459e-08, t_ff=1.4324e-08, t_lz=1.3631e-08, zcd_wrong=1.32, ls_pre=0.0041144, comp_d=0.00010857, enz_pre=1.3179, en1_p2=1.3184, ls_held=1.2999, en1_gap=5.2293e-05, ls_p1=0.0028848, comp_p1=1.2599, enz_p1=2.7399e-05, enz_p1e=1.32, t_ck4=5.0372e-08, t_ls2=5.0807e-08, t_comp2=5.1127e-08, ls_tmo=6.3387e-05, q_conv=-2.4007e-12, i_p1=-8.6189e-06, ls_delay_ns=0.14818 and 11 more |
| seq | ss_bcs_hot | 0.8 | ok | vh=0.54, t_p2=8.0939e-09, t_zcd=1.3447e-08, t_ls1=1.3705e-08, t_comp1=1.4235e-08, t_enz=1.4326e-08, t_cf=8.392e-09, t_p1=3.1582e-08, t_lsc=3.2445e-08, t_fr=1.3669e-08, t_ff=1.5015e-08, t_lz=1.3956e-08, zcd_wrong=1.0802, ls_pre=0.0022461, comp_d=0.00031211, enz_pre=1.0794, en1_p2=1.0785, ls_held=1.0645, en1_gap=0.00022988, ls_p1=0.0022989, comp_p1=1.0349, enz_p1=3.7484e-05, enz_p1e=1.08, t_ck4=5.0399e-08, t_ls2=5.1117e-08, t_comp2=5.1643e-08, ls_tmo=0.0022989, q_conv=-1.9507e-12, i_p1=-1.3541e-05, ls_delay_ns=0.25826 and 11 more |
| seq | ff_wcs_cold | 0.8 | ok | vh=0.66, t_p2=8.0477e-09, t_zcd=1.3303e-08, t_ls1=1.3409e-08, t_comp1=1.3642e-08, t_enz=1.3669e-08, t_cf=8.1745e-09, t_p1=3.1542e-08, t_lsc=3.1903e-08, t_fr=1.3391e-08, t_ff=1.4011e-08, t_lz=1.3511e-08, zcd_wrong=1.32, ls_pre=0.0048751, comp_d=0.00012008, enz_pre=1.3187, en1_p2=1.3177, ls_held=1.3192, en1_gap=5.5636e-05, ls_p1=0.0038886, comp_p1=1.2588, enz_p1=3.7667e-05, enz_p1e=1.32, t_ck4=5.0357e-08, t_ls2=5.0658e-08, t_comp2=5.0889e-08, ls_tmo=7.7447e-05, q_conv=-2.5703e-12, i_p1=-9.3981e-06, ls_delay_ns=0.10576 and 11 more |
| loop | ff_hot_lowv | 0.4 | ok | dm_crossings=1, dm_gain_beyond=0.47572, a0_db=42.115, beta=0.38549, a0beta=49.176, fc_dm_mhz=30.461, pm_dm_deg=84.697, pm_cm_deg=91.529, pm_hold_deg=72.302; row pm_dm, met on the schematic: 84.6968 deg (at least 60) at ff_hot_lowv; row pm_cm, met on the schematic: 91.5295 deg (at least 45) at ff_hot_lowv |
| loop | ss_cold_highv | 0.5 | ok | dm_crossings=1, dm_gain_beyond=0.42342, a0_db=70.068, beta=0.25713, a0beta=819.56, fc_dm_mhz=63.852, pm_dm_deg=79.435, pm_cm_deg=52.57, pm_hold_deg=57.538; row pm_dm, met on the schematic: 79.4354 deg (at least 60) at ss_cold_highv; row pm_cm, met on the schematic: 52.5702 deg (at least 45) at ss_cold_highv |
| loop | ss_bcs_hot | 0.5 | ok | dm_crossings=1, dm_gain_beyond=0.43695, a0_db=59.687, beta=0.30689, a0beta=296.04, fc_dm_mhz=52.604, pm_dm_deg=72.593, pm_cm_deg=69.785, pm_hold_deg=50.738; row pm_dm, met on the schematic: 72.5934 deg (at least 60) at ss_bcs_hot; row pm_cm, met on the schematic: 69.7854 deg (at least 45) at ss_bcs_hot |
| loop | ff_wcs_cold | 0.5 | ok | dm_crossings=1, dm_gain_beyond=0.45303, a0_db=67.895, beta=0.27273, a0beta=676.8, fc_dm_mhz=67.306, pm_dm_deg=79.956, pm_cm_deg=62.666, pm_hold_deg=61.596; row pm_dm, met on the schematic: 79.9557 deg (at least 60) at ff_wcs_cold; row pm_cm, met on the schematic: 62.6661 deg (at least 45) at ff_wcs_cold |
| noise | ff_hot_lowv | 0.1 | ok | wide_noise_uv=235.65, amp_noise_uv=183.22, ktc_noise_uv=198.89, noise_uv=270.42; row noise, met on the schematic: 270.42 uV (at most 300) at ff_hot_lowv |
| noise | ss_cold_highv | 0.2 | ok | wide_noise_uv=194.9, amp_noise_uv=127.62, ktc_noise_uv=167.22, noise_uv=210.35; row noise, met on the schematic: 210.349 uV (at most 300) at ss_cold_highv |
| noise | ss_bcs_hot | 0.1 | ok | wide_noise_uv=250.05, amp_noise_uv=172.16, ktc_noise_uv=198.89, noise_uv=263.05; row noise, met on the schematic: 263.053 uV (at most 300) at ss_bcs_hot |
| noise | ff_wcs_cold | 0.1 | ok | wide_noise_uv=193.86, amp_noise_uv=151.03, ktc_noise_uv=167.22, noise_uv=225.32; row noise, met on the schematic: 225.322 uV (at most 300) at ff_wcs_cold |
| settle | ff_hot_lowv | 3.0 | ok | settle_ns=19.566, overshoot_mv=-9.1161, vap_mv=28.23, run_past_mv=-10.026, ls_charge_pct=-2.607, tau_d_ns=2.192, vout_cm_mv=-9.6426; row settle, met on the schematic: 19.5661 ns (at most 20) at ff_hot_lowv |
| settle | ss_cold_highv | 3.6 | ok | settle_ns=10.175, overshoot_mv=33.578, vap_mv=72.428, run_past_mv=38.5, ls_charge_pct=-3.2315, tau_d_ns=1.2768, vout_cm_mv=43.175; row settle, met on the schematic: 10.1748 ns (at most 20) at ss_cold_highv |
| settle | ss_bcs_hot | 2.9 | ok | settle_ns=15.973, overshoot_mv=51.712, vap_mv=111.51, run_past_mv=54.988, ls_charge_pct=-1.2481, tau_d_ns=2.0868, vout_cm_mv=-23.347; row settle, met on the schematic: 15.9725 ns (at most 20) at ss_bcs_hot |
| settle | ff_wcs_cold | 3.3 | ok | settle_ns=14.203, overshoot_mv=16.097, vap_mv=31.737, run_past_mv=16.482, ls_charge_pct=-2.0182, tau_d_ns=1.7991, vout_cm_mv=56.183; row settle, met on the schematic: 14.2032 ns (at most 20) at ff_wcs_cold |

Reading, added by hand after the run above (tree of 49d32d1): every row held at every crossing. At
ff_hot_lowv (fast and hot at 1.08 V) A0 is 42.1 dB (33.7 dB with the earlier core) and A0 beta 49;
the full-scale step converts and settles in 19.57 ns, with E ending 10 mV short of its target
(run_past_mv negative), the closest figure to its row at any crossing. A0 beta is 296 at ss_bcs_hot,
under the aim of 300 that the four sign-off corners meet.
