about = "channel 1 in the middle of a typical tuning range"
n = 91
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 250
# (3740 - 3494.4) / 420 * 63 = 36.8
expect = { code = [36, 37], locked = true, slow = false, fast = false, reads = 12 }
