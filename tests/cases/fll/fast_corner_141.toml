about = "N of 141 on a fast ring"
n = 141
law = { code0_mhz = 5800, code63_mhz = 5150 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 250
# (5800 - 5414.4) / 650 * 63 = 37.4
expect = { code = [37, 38], locked = true, slow = false, fast = false, reads = 12 }
