* npath_filter: five-path band-pass filter, top level

* Every net between the leaves is inside the drawn core, so the top level
* carries no estimated wire load.
.subckt npath_filter in out en tune vdd vss
xcore in out en tune vdd vdd vdd vdd vss npath_core
.ends
