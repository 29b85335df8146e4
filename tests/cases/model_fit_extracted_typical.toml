# Fit keys printed by the model bench in the development run of a4ff177 at typical, fits on the
# extracted bank. The calibration of that run kept coarse 49, ICP 7 and Ki 35.

fit_temp_c             = 27
fit_vdd_v              = 1.2
fit_f_base_ghz         = 6.91323
fit_coarse_step_mhz    = 10.1955
fit_lsb_step_mhz       = 1.44426
fit_msb_step_mhz       = 5.56752
fit_kv_ghz_per_v       = 0.317301
fit_vmid_v             = 0.597271
fit_tc_ppm_per_k       = -61.373
fit_startup_mhz        = 10.9117
fit_startup_ns         = 30.5497
fit_release_ns         = 1.75559
fit_iref_ua            = 19.9401
fit_loop_resistor_kohm = 7.98754
fit_sampler_offset_ps  = 0
fit_push_mhz_per_v     = -79.3549
