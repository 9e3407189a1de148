# Pin sides for the locked filter's floorplan: the filter core sits above the
# logic and the tune DAC to its right, and the top's own pins are on the left.
set_io_pin_constraint -pin_names {en ck_en ckdiv} -region top:*
set_io_pin_constraint -pin_names {code[0] code[1] code[2] code[3] code[4] code[5]} -region right:90-140
set_io_pin_constraint -pin_names {ref_clk rst_n lock_en locked slow fast target[0] target[1] target[2] target[3] target[4] target[5] target[6] target[7]} -region left:*
