# Crossings (outside CI)

Written by `make crossings` (benches/crossings.py); do not edit by hand. Each block's shortest bench of the
sign-off at four corners beyond the specification's three, where supply and temperature, or the passives
and the transistors, go opposite ways (benches/crossings.toml): ss_cold_hv (ss MOS, 0 C, 1.32 V, passives
wcs), ff_hot_lv (ff MOS, 70 C, 1.08 V, passives bcs), ss_pass_bcs (ss MOS with res and cap bcs, 27 C,
1.2 V) and ff_pass_wcs (ff MOS with res and cap wcs, 27 C, 1.2 V). Rows and limits are the sign-off's
(signoff/jabot.toml and the locked limits); no mismatch samples.

Run: `signoff sim benches/crossings.toml startup stab_pstat stab_integ noise zero_parts modes zero testmode channel --corner ss_cold_hv,ff_hot_lv,ss_pass_bcs,ff_pass_wcs --samples 0 -j 4 --out build/crossings` on commit a007ca8,
2026-12-25 00:13 UTC, 36.0 minutes of wall time, signoff's exit 1 (1 when a row misses).
View: as signoff's lines below say (the schematic of every block, or the drawn blocks' extraction).

## Rows

| row | unit | ss_cold_hv | ff_hot_lv | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|
| function_tt (held at tt only) | %FS | 4.44808 | 5.42147 | 5.49199 | 4.43624 |
| function_corners | %FS | 4.44808 | 5.42147 | 5.49199 | 4.43624 |
| zero_error | pA | 0.0792632 | 39.2194 | 1.82948 | 11.5101 |
| zero_error_stretch | pA | 0.0792632 | 39.2194 | 1.82948 | 11.5101 |
| test_current | nA | 34.7005 | 62.5931 | 59.3806 | 36.1422 |
| noise | pA | 5.01073 | 5.22909 | 5.14436 | 4.96734 |
| power (held at tt only) | uW | 23.1668 | 27.3522 | 24.7803 | 24.3875 |
| stability_integrator | deg | 125.176, 75.2572 | 117.756, 67.253 | 123.11, 69.2234 | 124.138, 73.4049 |
| stability_potentiostat | deg | 76.4427, 76.449, 75.7883 | 72.3922, 72.4971, 70.8889 | 74.131, 74.1594, 72.6058 | 76.1111, 76.0931, 75.2274 |
| startup | us | 35.9811 | 29.8303 | 27.7501 | 34.9975 |
| window_clean_channel |  | 0.0 | 0.0 | 0.0 | 0.0 |
| window_clean_zero |  | 0.0 | 0.0 | 0.0 | 0.0 |
| window_clean_testmode |  | 0.0 | 0.0 | 0.0 | 0.0 |
| modes_we_held | mV | 0.0740576, 0.12207 | 0.258859, 0.312853 | 0.0775887, 0.119776 | 0.109628, 0.156391 |
| modes_no_bits_negative |  | 0.0 | 0.0 | 0.0 | 0.0 |
| cp_residue_zero | pA | 0.473838 | 0.12394 | 0.294098 | 0.433954 |
| zero_parts_leak_x | pA | 0.433452 | 37.7681 | 2.04174 | 15.3594 |

A row that the limits hold at named corners only (marked "held at tt only") is printed here
against its limit, not held: at the crossings the rows of every corner apply.

What signoff said of each row (met or missed, worst corner):

- row function_tt, missed on the schematic: 5.49199 %FS (at most 1) at ss_pass_bcs; 4 values from 4.4362 to 5.492, 4 outside
- row function_corners, met on the schematic: 5.49199 %FS (at most 7) at ss_pass_bcs; 4 values from 4.4362 to 5.492
- row zero_error, met on the schematic: 39.2194 pA (at most 100) at ff_hot_lv; 4 values from 0.079263 to 39.219
- row zero_error_stretch, missed on the schematic: 39.2194 pA (at most 30) at ff_hot_lv; 4 values from 0.079263 to 39.219, 1 outside
- row test_current, met on the schematic: 34.7005 nA (at least 30, at most 70) at ss_cold_hv; 4 values from 34.7 to 62.593
- row noise, met on the schematic: 5.22909 pA (at most 10) at ff_hot_lv; 4 values from 4.9673 to 5.2291
- row power, met on the schematic: 27.3522 uW (at most 30) at ff_hot_lv; 4 values from 23.167 to 27.352
- row stability_integrator, met on the schematic: 67.253 deg (at least 45) at ff_hot_lv test=1; 8 values from 67.253 to 125.18
- row stability_potentiostat, met on the schematic: 70.8889 deg (at least 45) at ff_hot_lv vre=0.9; 12 values from 70.889 to 76.449
- row startup, met on the schematic: 35.9811 us (at most 50) at ss_cold_hv; 4 values from 27.75 to 35.981
- row window_clean_channel, met on the schematic: 0 (at most 0) at ss_cold_hv; 4 values from 0 to 0
- row window_clean_zero, met on the schematic: 0 (at most 0) at ss_cold_hv; 4 values from 0 to 0
- row window_clean_testmode, met on the schematic: 0 (at most 0) at ss_cold_hv; 4 values from 0 to 0
- row modes_we_held, met on the schematic: 0.312853 mV (at most 1) at ff_hot_lv mode=1; 8 values from 0.074058 to 0.31285
- row modes_no_bits_negative, met on the schematic: 0 (at most 0) at ss_cold_hv mode=0; 4 values from 0 to 0
- row cp_residue_zero, met on the schematic: 0.473838 pA (at most 30) at ss_cold_hv; 4 values from 0.12394 to 0.47384
- row zero_parts_leak_x, missed on the schematic: 37.7681 pA (at most 20) at ff_hot_lv; 4 values from 0.43345 to 37.768, 1 outside

## Figures each bench printed

| bench | corner | figures |
|---|---|---|
| startup | ss_cold_hv | ba=0.35446, xa=0.60014, ra=0.60032, tba=3.9692e-06, txa=2.4275e-05, tra=3.6981e-05, bb=0.35446, xb=0.60014, rb=0.60005, tbb=0.00011147, txb=0.00011138, trb=0.00012499, bc=0.35446, xc=0.60014, rc=0.5999, tbc=0.0011918, txc=0.00076674, trc=0.00097641, t_ramp_us=35.981, t_pd_us=14.993, t_slow_us=0, t_start_us=35.981 |
| startup | ff_hot_lv | ba=0.27098, xa=0.5999, ra=0.59968, tba=1.8103e-06, txa=2.0398e-05, tra=3.083e-05, bb=0.27098, xb=0.5999, rb=0.59946, tbb=0.00011192, txb=0.00011208, trb=0.00012334, bc=0.27098, xc=0.5999, rc=0.59933, tbc=0.001196, txc=0.00094258, trc=0.0009253, t_ramp_us=29.83, t_pd_us=13.342, t_slow_us=0, t_start_us=29.83 |
| startup | ss_pass_bcs | ba=0.35917, xa=0.60014, ra=0.6001, tba=3.3052e-06, txa=2.0075e-05, tra=2.875e-05, bb=0.35917, xb=0.60014, rb=0.5999, tbb=0.00011152, txb=0.00011181, trb=0.00012305, bc=0.35917, xc=0.60014, rc=0.59979, tbc=0.0011982, txc=0.00080752, trc=0.0010504, t_ramp_us=27.75, t_pd_us=13.049, t_slow_us=0, t_start_us=27.75 |
| startup | ff_pass_wcs | ba=0.26638, xa=0.60006, ra=0.60006, tba=1.987e-06, txa=2.6854e-05, tra=3.5998e-05, bb=0.26638, xb=0.60006, rb=0.59975, tbb=0.00011156, txb=0.00011182, trb=0.00012547, bc=0.26638, xc=0.60006, rc=0.59956, tbc=0.0011895, txc=0.00083685, trc=0.0008647, t_ramp_us=34.998, t_pd_us=15.475, t_slow_us=0, t_start_us=34.998 |
| stab_pstat | ss_cold_hv | vre=0.3: fc=50069, phc=-103.56, pm_deg=76.443, fc_khz=50.069; vre=0.6: fc=53003, phc=-103.55, pm_deg=76.449, fc_khz=53.003; vre=0.9: fc=49317, phc=-104.21, pm_deg=75.788, fc_khz=49.317 |
| stab_pstat | ff_hot_lv | vre=0.3: fc=68059, phc=-107.61, pm_deg=72.392, fc_khz=68.059; vre=0.6: fc=70825, phc=-107.5, pm_deg=72.497, fc_khz=70.826; vre=0.9: fc=49324, phc=-109.11, pm_deg=70.889, fc_khz=49.324 |
| stab_pstat | ss_pass_bcs | vre=0.3: fc=65063, phc=-105.87, pm_deg=74.131, fc_khz=65.063; vre=0.6: fc=68311, phc=-105.84, pm_deg=74.159, fc_khz=68.311; vre=0.9: fc=49016, phc=-107.39, pm_deg=72.606, fc_khz=49.016 |
| stab_pstat | ff_pass_wcs | vre=0.3: fc=52742, phc=-103.89, pm_deg=76.111, fc_khz=52.742; vre=0.6: fc=55318, phc=-103.91, pm_deg=76.093, fc_khz=55.318; vre=0.9: fc=49680, phc=-104.77, pm_deg=75.227, fc_khz=49.68 |
| stab_integ | ss_cold_hv | test=0: fc=64926, phc=-54.824, pm_deg=125.18, fc_mhz=0.064926; test=1: fc=5.3488e+06, phc=-104.74, pm_deg=75.257, fc_mhz=5.3488 |
| stab_integ | ff_hot_lv | test=0: fc=67722, phc=-62.244, pm_deg=117.76, fc_mhz=0.067723; test=1: fc=6.0309e+06, phc=-112.75, pm_deg=67.253, fc_mhz=6.0309 |
| stab_integ | ss_pass_bcs | test=0: fc=68363, phc=-56.89, pm_deg=123.11, fc_mhz=0.068363; test=1: fc=6.6773e+06, phc=-110.78, pm_deg=69.223, fc_mhz=6.6773 |
| stab_integ | ff_pass_wcs | test=0: fc=66604, phc=-55.862, pm_deg=124.14, fc_mhz=0.066604; test=1: fc=5.3101e+06, phc=-106.6, pm_deg=73.405, fc_mhz=5.3101 |
| noise | ss_cold_hv | in_ota_pa=2.8354, in_pstat_pa=3.5678, in_dac_pa=2.0831, in_amps_pa=4.5572, in_rms_pa=5.0107 |
| noise | ff_hot_lv | in_ota_pa=2.9942, in_pstat_pa=3.5953, in_dac_pa=2.3348, in_amps_pa=4.6789, in_rms_pa=5.2291 |
| noise | ss_pass_bcs | in_ota_pa=2.9612, in_pstat_pa=3.5955, in_dac_pa=2.1836, in_amps_pa=4.6579, in_rms_pa=5.1444 |
| noise | ff_pass_wcs | in_ota_pa=2.7681, in_pstat_pa=3.4991, in_dac_pa=2.1836, in_amps_pa=4.4616, in_rms_pa=4.9673 |
| zero_parts | ss_cold_hv | leak_inswitch_pa=0.092902, leak_integ_pa=-0.59388, leak_cdac_pa=0.067525, leak_x_sum_pa=-0.43345, leak_x_abs_pa=0.43345 |
| zero_parts | ff_hot_lv | leak_inswitch_pa=-23.709, leak_integ_pa=-14.92, leak_cdac_pa=0.86035, leak_x_sum_pa=-37.768, leak_x_abs_pa=37.768 |
| zero_parts | ss_pass_bcs | leak_inswitch_pa=-1.0168, leak_integ_pa=-1.0855, leak_cdac_pa=0.060555, leak_x_sum_pa=-2.0417, leak_x_abs_pa=2.0417 |
| zero_parts | ff_pass_wcs | leak_inswitch_pa=-10.036, leak_integ_pa=-6.1907, leak_cdac_pa=0.86677, leak_x_sum_pa=-15.359, leak_x_abs_pa=15.359 |
| modes | ss_cold_hv | mode=0: wa=-7.4058e-05, wb=-0.0001632, wc=-0.00018726, we_err_mv=0.074058, bsn=1.1719e-12, ones_neg=0; mode=1: wa=-7.7868e-05, wb=-7.8708e-05, wc=-0.00012207, we_err_mv=0.12207, bsn=1.1719e-13, ones_neg=0 |
| modes | ff_hot_lv | mode=0: wa=-0.00025886, wb=-0.00035963, wc=-0.00032982, we_err_mv=0.25886, bsn=7.0888e-10, ones_neg=0; mode=1: wa=-0.00025702, wb=-2.0437e-05, wc=-0.00031285, we_err_mv=0.31285, bsn=7.0888e-11, ones_neg=0 |
| modes | ss_pass_bcs | mode=0: wa=-7.7589e-05, wb=-0.00016584, wc=-0.00019947, we_err_mv=0.077589, bsn=1.5836e-12, ones_neg=0; mode=1: wa=-8.0622e-05, wb=-6.805e-05, wc=-0.00011978, we_err_mv=0.11978, bsn=1.5836e-13, ones_neg=0 |
| modes | ff_pass_wcs | mode=0: wa=-0.00010963, wb=-0.00019674, wc=-0.00022245, we_err_mv=0.10963, bsn=1.2954e-10, ones_neg=0; mode=1: wa=-0.00011233, wb=-2.217e-05, wc=-0.00015639, we_err_mv=0.15639, bsn=1.2954e-11, ones_neg=0 |
| zero | ss_cold_hv | vo_open=0.59763, vo_close=0.59764, bs_integ=3e-12, n1=0, i0=-7.9263e-14, zero_signed_pa=-0.079263, err_pa=0.079263, ps0=-0.00025745, ps1=-0.0002606, cp_residue_pa=0.47384, cp_signed_pa=-0.47384, vsw_avg=-0.00026297, rp_pa=-0.26297, rest_pa=0.65754, vxr_avg=-7.8545e-05, vos_x_uv=-78.546, rst_max=1.0787e-05, ovr_max=3.3874e-06, resets_in_window=0 |
| zero | ff_hot_lv | vo_open=0.59018, vo_close=0.59889, bs_integ=1.8147e-09, n1=0, i0=-3.9219e-11, zero_signed_pa=-39.219, err_pa=39.219, ps0=-0.00057749, ps1=-0.00057667, cp_residue_pa=0.12394, cp_signed_pa=0.12394, vsw_avg=-0.00058421, rp_pa=-0.58421, rest_pa=-38.759, vxr_avg=-0.00028171, vos_x_uv=-281.71, rst_max=3.2009e-05, ovr_max=6.9221e-06, resets_in_window=0 |
| zero | ss_pass_bcs | vo_open=0.59712, vo_close=0.59752, bs_integ=4.054e-12, n1=0, i0=-1.8295e-12, zero_signed_pa=-1.8295, err_pa=1.8295, ps0=-0.00036641, ps1=-0.00036837, cp_residue_pa=0.2941, cp_signed_pa=-0.2941, vsw_avg=-0.00037131, rp_pa=-0.37131, rest_pa=-1.1641, vxr_avg=-8.1332e-05, vos_x_uv=-81.332, rst_max=1.3119e-05, ovr_max=4.3329e-06, resets_in_window=0 |
| zero | ff_pass_wcs | vo_open=0.5966, vo_close=0.59916, bs_integ=3.3162e-10, n1=0, i0=-1.151e-11, zero_signed_pa=-11.51, err_pa=11.51, ps0=-0.00050961, ps1=-0.0005125, cp_residue_pa=0.43395, cp_signed_pa=-0.43395, vsw_avg=-0.00051773, rp_pa=-0.51773, rest_pa=-10.558, vxr_avg=-0.00012038, vos_x_uv=-120.38, rst_max=1.5586e-05, ovr_max=5.0998e-06, resets_in_window=0 |
| testmode | ss_cold_hv | vo_open=0.54701, vo_close=0.62794, bs_integ=0.00026378, n1=77, bs_max=1.3265, itest=3.4701e-08, current_na=34.7, rst_max=0.007076, ovr_max=1.5636e-05, resets_in_window=0 |
| testmode | ff_hot_lv | vo_open=0.54361, vo_close=0.59921, bs_integ=0.00038737, n1=138, bs_max=1.0842, itest=6.2593e-08, current_na=62.593, rst_max=0.0077427, ovr_max=3.0824e-05, resets_in_window=0 |
| testmode | ss_pass_bcs | vo_open=0.56368, vo_close=0.52359, bs_integ=0.00040695, n1=130, bs_max=1.2075, itest=5.9381e-08, current_na=59.381, rst_max=0.0072499, ovr_max=1.7874e-05, resets_in_window=0 |
| testmode | ff_pass_wcs | vo_open=0.63691, vo_close=0.59987, bs_integ=0.00024684, n1=79, bs_max=1.205, itest=3.6142e-08, current_na=36.142, rst_max=0.0080361, ovr_max=2.6346e-05, resets_in_window=0 |
| channel | ss_cold_hv | vo_open=0.55035, vo_close=0.5474, bs_integ=0.00034368, n1=100, bs_max=1.3276, i_50n=4.5552e-08, i_50n_na=45.552, err_50n_signed_pct=-4.4481, err_50n_pct=4.4481, ia_avg=-1.7551e-05, p_analog_uw=23.167, rst_max=0.0070087, ovr_max=1.5525e-05, resets_in_window=0 |
| channel | ff_hot_lv | vo_open=0.60244, vo_close=0.53139, bs_integ=0.00034095, n1=121, bs_max=1.0838, i_50n=5.5421e-08, i_50n_na=55.422, err_50n_signed_pct=5.4215, err_50n_pct=5.4215, ia_avg=-2.5326e-05, p_analog_uw=27.352, rst_max=0.007896, ovr_max=3.0235e-05, resets_in_window=0 |
| channel | ss_pass_bcs | vo_open=0.57206, vo_close=0.58653, bs_integ=0.00038117, n1=122, bs_max=1.2061, i_50n=5.5492e-08, i_50n_na=55.492, err_50n_signed_pct=5.492, err_50n_pct=5.492, ia_avg=-2.065e-05, p_analog_uw=24.78, rst_max=0.0070661, ovr_max=1.6943e-05, resets_in_window=0 |
| channel | ff_pass_wcs | vo_open=0.58607, vo_close=0.58048, bs_integ=0.00031246, n1=100, bs_max=1.205, i_50n=4.5564e-08, i_50n_na=45.564, err_50n_signed_pct=-4.4362, err_50n_pct=4.4362, ia_avg=-2.0323e-05, p_analog_uw=24.387, rst_max=0.0080649, ovr_max=2.5802e-05, resets_in_window=0 |

## Runs that printed nothing

- none
