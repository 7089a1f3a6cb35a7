* First-cut parameters of the behavioural blocks. The model of the loop refits them per corner from the benches.
.param pfd_reset_delay = 30p
.param cp_unit = 2.5u cp_mismatch = 0
.param ring_f0 = 3.6g ring_band_ratio = 1.5 ring_kvco = 0.8 ring_trim_lsb = 0.0003 ring_swing = 0.5
.param band_code = 15 trim_code = 512 count_ratio = 10
