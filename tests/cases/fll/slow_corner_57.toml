about = "N of 57 on a slow ring with a bowed law"
n = 57
law = { code0_mhz = 2300, code63_mhz = 2020, bow = 0.05 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 250
# 2188.8 MHz; the straight law gives code 25.0 and the bow moves it about one code up
expect = { code = [25, 27], locked = true, slow = false, fast = false, reads = 12 }
