about = "reset asserted for 0.1 us in the middle of the search"
n = 91
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1], [25.0, "rst_n", 0], [25.1, "rst_n", 1]]
stop_us = 300
expect = { code = [36, 37], locked = true, slow = false, fast = false, reads = 14 }
