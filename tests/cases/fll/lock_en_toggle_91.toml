about = "lock_en low for 30 us in the search and for 1 us while tracking"
n = 91
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1], [24.0, "lock_en", 0], [54.0, "lock_en", 1], [140.0, "lock_en", 0], [141.0, "lock_en", 1]]
stop_us = 320
expect = { code = [36, 37], locked = true, slow = false, fast = false, reads = 12, discarded = 2 }
