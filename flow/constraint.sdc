current_design npath_fll

# ref at 38.4 MHz, ckdiv at most 363 MHz at the fastest corner
create_clock -name ref -period 26.042 [get_ports ref_clk]
create_clock -name ckdiv -period 2.5 [get_ports ckdiv]

# The only crossings are the synchronised gate and valid flags and a count
# read once it has been still for many ckdiv cycles.
set_clock_groups -asynchronous -group ref -group ckdiv

# en, lock_en and rst_n are asynchronous and pass through synchronisers or
# clear a flop at once; target is static while the loop runs.
set_false_path -from [get_ports {en lock_en rst_n}]
set_input_delay 5.0 -clock ref [get_ports {target[*]}]

# code, the flags and ck_en drive the DAC, the radio and the clock NAND
set_output_delay 5.0 -clock ref [get_ports {code[*] locked slow fast ck_en}]
set_load 0.01 [all_outputs]
