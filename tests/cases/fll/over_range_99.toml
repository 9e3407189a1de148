about = "a target above the range: the ring is too slow even at code 0"
n = 99
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 150
expect = { code = [0, 0], locked = false, slow = true, fast = false, reads = 8 }
