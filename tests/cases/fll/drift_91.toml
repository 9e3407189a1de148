about = "a ring that speeds up by 20 ppm a microsecond while the loop tracks"
n = 91
law = { code0_mhz = 3740, code63_mhz = 3320 }
drift_ppm_per_us = 20
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 400
# at 400 us the ring is 0.8% fast: (3740 - 3494.4 / 1.008) / 420 * 63 = 41.0
# Once locked, three windows rest after each counted one.
expect = { code = [40, 42], slow = false, fast = false, reads = 20 }
