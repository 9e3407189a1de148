about = "a target under the range: the ring is too fast even at code 63"
n = 85
law = { code0_mhz = 3740, code63_mhz = 3320 }
events = [[0.1, "rst_n", 1], [0.2, "en", 1], [0.3, "lock_en", 1]]
stop_us = 150
expect = { code = [63, 63], locked = false, slow = false, fast = true, reads = 8 }
