about = "a target inside the range near its slow end (high codes)"
n = 87
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 250
# (3740 - 3340.8) / 420 * 63 = 59.9
expect = { code = [59, 61], locked = true, slow = false, fast = false, reads = 12 }
