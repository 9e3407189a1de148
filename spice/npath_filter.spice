* npath_filter: five-path band-pass filter, top level

* Every net between the leaves is inside the drawn core, so the top level
* carries no estimated wire load. The clock tap is held quiet and the
* prescaler's output left open, as in the locked filter while no window
* runs.
.subckt npath_filter in out en tune vdd vss
xcore in out en tune vss ckdiv vdd vdd vdd vdd vdd vss npath_core
.ends
