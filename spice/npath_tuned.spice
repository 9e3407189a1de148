* npath_tuned: the drawn core and its tune DAC, joined as drawn

* The DAC drives the ring's tune well from the code, and every block of the
* core shares one supply.
.subckt npath_tuned in out en ck_en ckdiv code0 code1 code2 code3 code4 code5 vdd vss
xcore in out en tune ck_en ckdiv vdd vdd vdd vdd vdd vss npath_core
xdac code0 code1 code2 code3 code4 code5 en tune vdd vss npath_tunedac
.ends
