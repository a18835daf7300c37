# Crossings

Run on 2026-12-26 by `make crossings` at 8 jobs (`signoff sim crossings/valset_crossings.toml BENCH --corner C` for each bench
and crossing), with the core extracted from its layout and the other blocks as schematics. The
corners are defined in the crossings configuration.
A bench's rows are judged by signoff against the locked limits; 'missed' and 'run failed' are
kept as they came. A block bench with no row reads 'ok' when it ran and printed its figures.

| Bench | Crossing | Minutes | State | Figures and rows |
|---|---|---|---|---|
| residue_crossing | ff_hot_highv | 20.2 | ok | residue_err_mv=0.41961, function_faults=0; row residue_error_fast_hot, met on the schematic: 0.419609 mV (at most 1) at ff_hot_highv |
| residue_crossing | ff_hot_lowv | 18.1 | ok | residue_err_mv=0.72772, function_faults=0; row residue_error_fast_hot, met on the schematic: 0.72772 mV (at most 1) at ff_hot_lowv |
| zcd | ff_hot_lowv | 1.6 | ok | tx1=7.9894e-09, tz1=8.3289e-09, tx2=1.6012e-08, tz2=1.6393e-08, tx3=2.6025e-08, tz3=2.644e-08, tl1=7.9891e-09, tlz=8.3318e-09, tu1=7.9895e-09, tuz=8.3282e-09, tc1=1.6989e-08, te1=2.3184e-09, th1u=1.8142e-08, th1d=3.759e-08, th2u=3.146e-08, th2d=7.0456e-08, tp2q=4.0986e-09, v1u=0.0016561, v1d=-0.0014353, v2u=0.0014916, v2d=-0.0012909, c_pre=0.44849, c_post=0.86829, vsup=1.08, mz_max=0.00077764, qz_min=1.0797, qz_off=0.00019627, iq_on=0.0012383, im_on=0.0010959, iq_s1=9.4481e-05 and 19 more |
| zcd | ff_hot_highv | 1.4 | failed | run failed: Not a sign-off. Schematic of sg13g2_buf_2, valset_zcd, sg13g2_inv_1; runs in build/crossings/zcd_ff_hot_highv/spec |
| zcd | ss_cold_highv | 1.5 | ok | tx1=7.99e-09, tz1=8.3449e-09, tx2=1.6013e-08, tz2=1.6386e-08, tx3=2.6026e-08, tz3=2.6441e-08, tl1=7.9888e-09, tlz=8.355e-09, tu1=7.9902e-09, tuz=8.343e-09, tc1=1.5804e-08, te1=2.3099e-09, th1u=1.6232e-08, th1d=3.6029e-08, th2u=2.7833e-08, th2d=6.7309e-08, tp2q=4.0959e-09, v1u=0.00089219, v1d=-0.00081089, v2u=0.0007662, v2d=-0.00066152, c_pre=0.40933, c_post=1.2433, vsup=1.32, mz_max=0.00018292, qz_min=1.3199, qz_off=0.00022325, iq_on=0.0012437, im_on=0.00097449, iq_s1=8.0152e-05 and 19 more |
| zcd | ss_bcs_hot | 1.5 | failed | run failed: Not a sign-off. Schematic of sg13g2_buf_2, valset_zcd, sg13g2_inv_1; runs in build/crossings/zcd_ss_bcs_hot/spec |
| zcd | ff_wcs_cold | 1.5 | ok | tx1=7.9911e-09, tz1=8.3206e-09, tx2=1.6014e-08, tz2=1.6361e-08, tx3=2.6028e-08, tz3=2.6411e-08, tl1=7.9907e-09, tlz=8.3235e-09, tu1=7.9912e-09, tuz=8.3195e-09, tc1=1.5168e-08, te1=2.2355e-09, th1u=1.5779e-08, th1d=3.6471e-08, th2u=2.7175e-08, th2d=6.8352e-08, tp2q=4.0787e-09, v1u=0.00071091, v1d=-0.00098793, v2u=0.00063472, v2d=-0.00087013, c_pre=0.39814, c_post=1.2972, vsup=1.32, mz_max=0.00013381, qz_min=1.3199, qz_off=0.00028912, iq_on=0.0014582, im_on=0.0010909, iq_s1=8.9965e-05 and 19 more |
| subadc | ff_hot_lowv | 2.7 | ok | vdv=1.08, vin=-0.4..0.4, tf=4.8124e-08..4.6481e-06, kx1=3.4867e-06..0.035647, kx2=-0.035524..-4.7225e-06, kx3=-0.046723..-0.043023, kx4=-0.034756..0.034768, dpa=4.7041e-06..1.08, dpb=4.7076e-06..1.08, dna=4.6967e-06..1.08, dnb=4.7076e-06..1.08, dira=1.7769e-05..1.08, dirb=1.9848e-05..1.08, tx=9.8697e-08..4.1988e-06, ia=-1.7281e-05, id=-1.2423e-05, irp=-1.1043e-05, irn=1.1037e-05, t_dec_ns=0.8376, t_dec_max_ns=1.0182, thr_err_mv=3.5, thr_p2_mv=197.5, thr_p1_mv=98.25, thr_0_mv=0, thr_m1_mv=-98.25, thr_m2_mv=-196.5, codes_ok=1, i_avg_ua=29.703, i_vdda_ua=17.281, i_vddd_ua=12.423 and 5 more |
| subadc | ff_hot_highv | 2.6 | ok | vdv=1.32, vin=-0.4..0.4, tf=4.8107e-08..4.6481e-06, kx1=1.4986e-05..0.036622, kx2=-0.036658..-1.4549e-05, kx3=-0.050359..-0.046534, kx4=-0.014601..0.014569, dpa=4.4811e-06..1.32, dpb=4.5537e-06..1.32, dna=4.4847e-06..1.32, dnb=4.5537e-06..1.32, dira=1.8383e-05..1.32, dirb=1.9208e-05..1.32, tx=9.8521e-08..4.1986e-06, ia=-1.9641e-05, id=-1.605e-05, irp=-1.1044e-05, irn=1.1037e-05, t_dec_ns=0.5936, t_dec_max_ns=0.598, thr_err_mv=3.5, thr_p2_mv=196.5, thr_p1_mv=98.25, thr_0_mv=0, thr_m1_mv=-98.25, thr_m2_mv=-196.5, codes_ok=1, i_avg_ua=35.691, i_vdda_ua=19.641, i_vddd_ua=16.05 and 5 more |
| subadc | ss_cold_highv | 3.2 | ok | vdv=1.32, vin=-0.4..0.4, tf=4.8127e-08..4.6481e-06, kx1=2.5309e-05..0.030484, kx2=-0.03051..-2.6021e-05, kx3=-0.035517..-0.027557, kx4=-0.030388..0.030358, dpa=-1.2826e-09..1.32, dpb=3.5153e-09..1.32, dna=-1.0677e-08..1.32, dnb=3.5153e-09..1.32, dira=-2.1154e-06..1.32, dirb=6.6877e-08..1.32, tx=9.8705e-08..4.0488e-06, ia=-1.61e-05, id=-1.335e-05, irp=-9.2276e-06, irn=9.2179e-06, t_dec_ns=0.8433, t_dec_max_ns=0.84, thr_err_mv=4.5, thr_p2_mv=204.5, thr_p1_mv=102.5, thr_0_mv=0, thr_m1_mv=-102.5, thr_m2_mv=-204.5, codes_ok=1, i_avg_ua=29.45, i_vdda_ua=16.1, i_vddd_ua=13.35 and 5 more |
| subadc | ss_bcs_hot | 2.8 | ok | vdv=1.08, vin=-0.4..0.4, tf=4.8157e-08..4.6482e-06, kx1=1.2186e-05..0.028498, kx2=-0.028504..-1.2187e-05, kx3=-0.034083..-0.028276, kx4=-3.7993e-06..4.0442e-06, dpa=-2.759e-06..1.08, dpb=8.9727e-08..1.08, dna=3.334e-08..1.08, dnb=8.9727e-08..1.08, dira=-0.00019708..1.08, dirb=4.5729e-07..1.08, tx=9.9059e-08..3.8993e-06, ia=-1.4995e-05, id=-1.0562e-05, irp=-1.1043e-05, irn=1.1037e-05, t_dec_ns=1.3621, t_dec_max_ns=1.346, thr_err_mv=13, thr_p2_mv=187, thr_p1_mv=96.5, thr_0_mv=0, thr_m1_mv=-96.5, thr_m2_mv=-187, codes_ok=0, i_avg_ua=25.557, i_vdda_ua=14.995, i_vddd_ua=10.562 and 5 more |
| subadc | ff_wcs_cold | 3.0 | ok | vdv=1.32, vin=-0.4..0.4, tf=4.8107e-08..4.6481e-06, kx1=1.9831e-05..0.038547, kx2=-0.038571..-2.1074e-05, kx3=-0.048857..-0.043338, kx4=-0.01352..0.013505, dpa=8.8163e-08..1.32, dpb=9.469e-08..1.32, dna=7.2305e-08..1.32, dnb=9.469e-08..1.32, dira=4.5703e-07..1.32, dirb=5.1239e-07..1.32, tx=9.8496e-08..3.8485e-06, ia=-1.8273e-05, id=-1.4904e-05, irp=-9.2278e-06, irn=9.2177e-06, t_dec_ns=0.562, t_dec_max_ns=0.576, thr_err_mv=13, thr_p2_mv=213, thr_p1_mv=103.5, thr_0_mv=0, thr_m1_mv=-103.5, thr_m2_mv=-213, codes_ok=0, i_avg_ua=33.177, i_vdda_ua=18.273, i_vddd_ua=14.904 and 5 more |
| seq | ff_hot_lowv | 0.8 | ok | vh=0.54, t_p2=8.0652e-09, t_zcd=1.3364e-08, t_ls1=1.353e-08, t_comp1=1.3884e-08, t_enz=1.3931e-08, t_cf=8.258e-09, t_p1=3.1557e-08, t_lsc=3.2104e-08, t_fr=1.3504e-08, t_ff=1.4409e-08, t_lz=1.3687e-08, zcd_wrong=1.0799, ls_pre=0.0029349, comp_d=0.00025974, enz_pre=1.0795, en1_p2=1.0783, ls_held=1.0652, en1_gap=0.00012425, ls_p1=0.003053, comp_p1=1.0324, enz_p1=4.8538e-05, enz_p1e=1.0798, t_ck4=5.0373e-08, t_ls2=5.0823e-08, t_comp2=5.1173e-08, ls_tmo=0.00012779, q_conv=-2.1229e-12, i_p1=-7.9867e-06, ls_delay_ns=0.16587 and 11 more |
| seq | ff_hot_highv | 0.9 | ok | vh=0.66, t_p2=8.0494e-09, t_zcd=1.3317e-08, t_ls1=1.3432e-08, t_comp1=1.3688e-08, t_enz=1.3715e-08, t_cf=8.1877e-09, t_p1=3.1543e-08, t_lsc=3.1929e-08, t_fr=1.3413e-08, t_ff=1.4071e-08, t_lz=1.3541e-08, zcd_wrong=1.32, ls_pre=0.0042082, comp_d=0.00018399, enz_pre=1.3192, en1_p2=1.3181, ls_held=1.3185, en1_gap=9.1419e-05, ls_p1=0.0038312, comp_p1=1.2617, enz_p1=4.7079e-05, enz_p1e=1.3198, t_ck4=5.0359e-08, t_ls2=5.0676e-08, t_comp2=5.0931e-08, ls_tmo=0.00013194, q_conv=-2.6908e-12, i_p1=-1.0043e-05, ls_delay_ns=0.11462 and 11 more |
| seq | ss_cold_highv | 0.9 | ok | vh=0.66, t_p2=8.0633e-09, t_zcd=1.3377e-08, t_ls1=1.3524e-08, t_comp1=1.3847e-08, t_enz=1.3907e-08, t_cf=8.2435e-09, t_p1=3.1555e-08, t_lsc=3.2075e-08, t_fr=1.3503e-08, t_ff=1.4382e-08, t_lz=1.3676e-08, zcd_wrong=1.32, ls_pre=0.0039609, comp_d=0.0001096, enz_pre=1.3187, en1_p2=1.3187, ls_held=1.3, en1_gap=6.0413e-05, ls_p1=0.0029359, comp_p1=1.2615, enz_p1=2.6346e-05, enz_p1e=1.3198, t_ck4=5.0372e-08, t_ls2=5.0807e-08, t_comp2=5.1127e-08, ls_tmo=7.6099e-05, q_conv=-2.407e-12, i_p1=-8.6285e-06, ls_delay_ns=0.14796 and 11 more |
| seq | ss_bcs_hot | 1.0 | ok | vh=0.54, t_p2=8.0946e-09, t_zcd=1.3491e-08, t_ls1=1.3751e-08, t_comp1=1.4281e-08, t_enz=1.438e-08, t_cf=8.3931e-09, t_p1=3.1582e-08, t_lsc=3.2445e-08, t_fr=1.3714e-08, t_ff=1.5083e-08, t_lz=1.4003e-08, zcd_wrong=1.0802, ls_pre=0.0021887, comp_d=0.00030577, enz_pre=1.0795, en1_p2=1.0789, ls_held=1.0645, en1_gap=0.00021933, ls_p1=0.0022853, comp_p1=1.035, enz_p1=3.9807e-05, enz_p1e=1.0799, t_ck4=5.0399e-08, t_ls2=5.1117e-08, t_comp2=5.1643e-08, ls_tmo=0.0022853, q_conv=-1.965e-12, i_p1=-1.3545e-05, ls_delay_ns=0.2596 and 11 more |
| seq | ff_wcs_cold | 1.0 | ok | vh=0.66, t_p2=8.0476e-09, t_zcd=1.3333e-08, t_ls1=1.3438e-08, t_comp1=1.3672e-08, t_enz=1.3704e-08, t_cf=8.1744e-09, t_p1=3.1542e-08, t_lsc=3.1903e-08, t_fr=1.3421e-08, t_ff=1.4053e-08, t_lz=1.3542e-08, zcd_wrong=1.32, ls_pre=0.0050199, comp_d=0.00012496, enz_pre=1.319, en1_p2=1.3181, ls_held=1.3192, en1_gap=5.1617e-05, ls_p1=0.0038726, comp_p1=1.2594, enz_p1=4.0269e-05, enz_p1e=1.3198, t_ck4=5.0357e-08, t_ls2=5.0658e-08, t_comp2=5.0889e-08, ls_tmo=7.9198e-05, q_conv=-2.5832e-12, i_p1=-9.2821e-06, ls_delay_ns=0.10566 and 11 more |
| loop | ff_hot_lowv | 3.8 | ok | dm_crossings=1, dm_gain_beyond=0.40728, a0_db=55.132, beta=0.32611, a0beta=186.19, fc_dm_mhz=51.005, pm_dm_deg=73.593, tau_d_pred_ns=1.8376, pm_cm_deg=68.085, pm_hold_deg=44.551; row pm_dm, met on the schematic: 73.5931 deg (at least 60) at ff_hot_lowv; row pm_cm, met on the schematic: 68.0851 deg (at least 45) at ff_hot_lowv |
| loop | ff_hot_highv | 3.2 | ok | dm_crossings=1, dm_gain_beyond=0.41084, a0_db=62.755, beta=0.27978, a0beta=384.18, fc_dm_mhz=57.515, pm_dm_deg=73.844, tau_d_pred_ns=1.6033, pm_cm_deg=60.412, pm_hold_deg=43.981; row pm_dm, met on the schematic: 73.8437 deg (at least 60) at ff_hot_highv; row pm_cm, met on the schematic: 60.4118 deg (at least 45) at ff_hot_highv |
| loop | ss_cold_highv | 4.2 | ok | dm_crossings=1, dm_gain_beyond=0.45069, a0_db=73.742, beta=0.19907, a0beta=968.45, fc_dm_mhz=63.86, pm_dm_deg=83.136, tau_d_pred_ns=2.125, pm_cm_deg=52.562, pm_hold_deg=49.48; row pm_dm, met on the schematic: 83.1359 deg (at least 60) at ss_cold_highv; row pm_cm, met on the schematic: 52.5625 deg (at least 45) at ss_cold_highv |
| loop | ss_bcs_hot | 4.2 | ok | dm_crossings=1, dm_gain_beyond=0.41496, a0_db=60.553, beta=0.28211, a0beta=300.67, fc_dm_mhz=51.539, pm_dm_deg=71.678, tau_d_pred_ns=2.0452, pm_cm_deg=66.198, pm_hold_deg=39.306; row pm_dm, met on the schematic: 71.6781 deg (at least 60) at ss_bcs_hot; row pm_cm, met on the schematic: 66.1975 deg (at least 45) at ss_bcs_hot |
| loop | ff_wcs_cold | 3.6 | ok | dm_crossings=1, dm_gain_beyond=0.49756, a0_db=71.892, beta=0.2159, a0beta=848.95, fc_dm_mhz=69.254, pm_dm_deg=84.062, tau_d_pred_ns=2.0146, pm_cm_deg=52.962, pm_hold_deg=51.188; row pm_dm, met on the schematic: 84.062 deg (at least 60) at ff_wcs_cold; row pm_cm, met on the schematic: 52.9618 deg (at least 45) at ff_wcs_cold |
| noise | ff_hot_lowv | 0.7 | ok | wide_noise_uv=236.03, amp_noise_uv=182.02, ktc_noise_uv=198.89, noise_uv=269.61; row noise, met on the schematic: 269.612 uV (at most 300) at ff_hot_lowv |
| noise | ff_hot_highv | 0.7 | ok | wide_noise_uv=237.33, amp_noise_uv=194.97, ktc_noise_uv=198.89, noise_uv=278.51; row noise, met on the schematic: 278.515 uV (at most 300) at ff_hot_highv |
| noise | ss_cold_highv | 0.7 | ok | wide_noise_uv=190.34, amp_noise_uv=134.75, ktc_noise_uv=167.22, noise_uv=214.75; row noise, met on the schematic: 214.749 uV (at most 300) at ss_cold_highv |
| noise | ss_bcs_hot | 0.8 | ok | wide_noise_uv=243.85, amp_noise_uv=162.13, ktc_noise_uv=198.89, noise_uv=256.6; row noise, met on the schematic: 256.603 uV (at most 300) at ss_bcs_hot |
| noise | ff_wcs_cold | 0.6 | ok | wide_noise_uv=188.81, amp_noise_uv=148.08, ktc_noise_uv=167.22, noise_uv=223.36; row noise, met on the schematic: 223.356 uV (at most 300) at ff_wcs_cold |
| settle | ff_hot_lowv | 3.9 | ok | settle_ns=11.312, overshoot_mv=0.95688, vap_mv=4.8797, run_past_mv=3.0415, ls_charge_pct=-0.15662, island_nominal_pct=-3.2516, tau_d_ns=1.3987, vout_cm_mv=-1.6754; row settle, met on the schematic: 11.312 ns (at most 20) at ff_hot_lowv |
| settle | ff_hot_highv | 3.8 | ok | settle_ns=12.986, overshoot_mv=5.7825, vap_mv=8.6345, run_past_mv=7.7923, ls_charge_pct=-0.60832, island_nominal_pct=-3.0265, tau_d_ns=1.6125, vout_cm_mv=45.342; row settle, met on the schematic: 12.9861 ns (at most 20) at ff_hot_highv |
| settle | ss_cold_highv | 4.1 | ok | settle_ns=13.094, overshoot_mv=50.655, vap_mv=112.95, run_past_mv=58.595, ls_charge_pct=-0.28157, island_nominal_pct=-4.2857, tau_d_ns=1.8262, vout_cm_mv=22.052; row settle, met on the schematic: 13.0943 ns (at most 20) at ss_cold_highv |
| settle | ss_bcs_hot | 3.6 | ok | settle_ns=16.955, overshoot_mv=50.929, vap_mv=111.5, run_past_mv=58.876, ls_charge_pct=-0.79343, island_nominal_pct=-2.4153, tau_d_ns=2.2942, vout_cm_mv=-23.025; row settle, met on the schematic: 16.955 ns (at most 20) at ss_bcs_hot |
| settle | ff_wcs_cold | 4.0 | ok | settle_ns=10.916, overshoot_mv=12.713, vap_mv=23.999, run_past_mv=15.219, ls_charge_pct=-0.1517, island_nominal_pct=-2.743, tau_d_ns=1.5443, vout_cm_mv=43.857; row settle, met on the schematic: 10.9159 ns (at most 20) at ff_wcs_cold |

Reading, added by hand after the runs above. The table was run on the sources of b0a5939 before
its small-signal frame (benches/dphase.inc) took its last CMFB servo; the loop and noise rows, the
only benches here that include that frame, were then rerun on b0a5939 (`python3 crossings/run.py
--jobs 5 --benches loop noise`, 2026-12-26) and put in place of the first run's. Both were run
again with the decks of 5cdbdfd, where the detector-output nodeset moved from the frame into the
loop bench (noise with `--benches loop noise`, whose loop rows, taken before the nodeset reached
the loop bench, are not used; then `--benches loop`, 2026-12-26): every figure the same to the rows
above within the last printed digit, with no transient fallback in any loop run. Nothing that
these benches read changed after 5cdbdfd (191c607 is the tree CI ran).

Rows run, and where: pm_dm and pm_cm (loop), noise and settle at all five crossings;
residue_error_fast_hot (residue_crossing: the residue bench's inputs with -0.2 and +0.2 V) at
ff_hot_highv and ff_hot_lowv only. The other rows (residue_error on its own bench, gain_error,
supply_current, model_agreement, sfdr, held_slowdown, function, startup, the logic and flow rows
and the project's own) are not run at the crossings; residue_crossing prints function_faults 0 at
both of its crossings, which no row there judges. Every row run held where it ran:
residue_error_fast_hot 0.420 mV at ff_hot_highv and 0.728 mV at ff_hot_lowv; settle 16.96 ns at
worst (ss_bcs_hot), 12.99 ns at ff_hot_highv; pm_dm 71.7 deg at worst (ss_bcs_hot); pm_cm 52.6 deg
at worst (ss_cold_highv); noise
278.5 uV at worst (ff_hot_highv). A0 beta is 186 at ff_hot_lowv and 301 at ss_bcs_hot.

Not held, in the blocks' own benches (no row reads them): the detector bench fails at
ff_hot_highv (more than one output edge on the noisy 0.5 mV/ns ramp) and at ss_bcs_hot (a
sequenced detector falls to 0.38 V within 0.6 ns of phi2, against three quarters of the supply);
the sub-ADC bench prints codes_ok = 0 with a 13 mV systematic threshold error at ss_bcs_hot and
ff_wcs_cold. Neither block changed in b0a5939 and neither is analysed; the detector's bench had not
been run at the crossings since its offset storage, nor at ff_hot_highv at all.
