# One minimum nfet whose gate runs out on metal1, PROBE_LENGTH um long (no diode)
crashbackups stop
drc off
load antenna_probe
box 0um 0um 1um 0.42um
paint ndiff
box 0.425um -0.2um 0.575um 0.62um
paint poly
box 0.4um 0.62um 0.6um 1.0um
paint poly
box 0.42um 0.72um 0.58um 0.88um
paint polycont
paint mcon
box 0.35um 0.65um 0.65um 0.95um
paint li
box 0.35um 0.65um [expr {0.65 + $::env(PROBE_LENGTH)}]um 0.95um
paint metal1
box -0.5um -0.5um 1.5um 1.5um
paint pwell
save antenna_probe
quit -noprompt
