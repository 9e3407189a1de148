# Abstract view of the locked filter: its pins, and the rest of its metal
# as obstruction
drc off
gds readonly true
gds read npath_locked.gds
load npath_locked
lef write npath_locked -hide
quit -noprompt
