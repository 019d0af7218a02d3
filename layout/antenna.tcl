# Antenna check of one cell with the kit's rules, in Magic batch mode (ANTENNA_CELL names it)

# The kit's check_antenna.py runs the same steps, but Magic then reports each violation only as
# feedback and the script keeps only Magic's output, so it shows none. Debug mode prints every
# violation, and the feedback count is printed as a cross-check.
crashbackups stop
drc off
snap internal
if {![file exists $::env(ANTENNA_CELL).mag]} {
    puts "ANTENNA ERROR no file $::env(ANTENNA_CELL).mag"
    quit -noprompt
}
if {[catch {load $::env(ANTENNA_CELL) -dereference} problem]} {
    puts "ANTENNA ERROR $problem"
    quit -noprompt
}
if {[cellname list exists $::env(ANTENNA_CELL)] eq 0} {
    puts "ANTENNA ERROR cell $::env(ANTENNA_CELL) was not read"
    quit -noprompt
}
select top cell
expand
lassign [box values] left bottom right top
if {$right <= $left || $top <= $bottom} {
    puts "ANTENNA ERROR cell $::env(ANTENNA_CELL) is empty"
    quit -noprompt
}

# extraction for connectivity only
extract do local
extract no all
extract all

antennacheck debug
antennacheck
puts "ANTENNA FEEDBACK [feedback count]"
puts "ANTENNA DONE"
quit -noprompt
