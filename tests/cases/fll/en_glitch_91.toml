about = "en low for 15 ns, under a reference period, in a search window and in a tracking window"
n = 91
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1], [20.0, "en", 0], [20.015, "en", 1], [100.0, "en", 0], [100.015, "en", 1]]
stop_us = 280
expect = { code = [36, 37], locked = true, slow = false, fast = false, reads = 12, discarded = 2 }
