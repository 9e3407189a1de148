about = "a target inside the range near its fast end (low codes)"
n = 97
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 250
# (3740 - 3724.8) / 420 * 63 = 2.3, and code 1 counts 3111.1 against a band
# edge of 3104 + 7, so it can lock there too
expect = { code = [1, 3], locked = true, slow = false, fast = false, reads = 12 }
