# Magic's antenna check on one drawn cell, named by DRAWN_CELL in the GDS named by DRAWN_GDS.
# The .ext files are written to the working folder.
foreach name {DRAWN_GDS DRAWN_CELL} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "antenna check stopped: $name is not set"
        quit -noprompt
    }
}
set cell $env(DRAWN_CELL)
if {![file readable $env(DRAWN_GDS)]} {
    puts "antenna check stopped: cannot read $env(DRAWN_GDS)"
    quit -noprompt
}
gds read $env(DRAWN_GDS)

# load would make an empty cell of a name that the GDS lacks, and that passes.
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "antenna check stopped: $env(DRAWN_GDS) holds no cell $cell"
    quit -noprompt
}
load $cell
if {$cell eq "lerbias_channel"} {
    foreach block {lerbias_dac lerbias_buffer lerbias_filter lerbias_bypass} {
        if {[lsearch [cellname list children lerbias_channel] $block] < 0} {
            puts "antenna check stopped: lerbias_channel holds no $block"
            quit -noprompt
        }
    }
}

# Connectivity is all that the check reads, so parasitics are not extracted.
select top cell
extract no all
extract do local
extract all

# antennacheck prints nothing of what it finds. Each violation becomes a feedback area, so the
# list is cleared before the check and read after it.
units microns
feedback clear
antennacheck
set areas [feedback count]
puts "antenna feedback areas: $areas"
# feedback find prints the area's text itself and puts the box on it.
for {set k 1} {$k <= $areas} {incr k} {
    feedback find $k
    puts "antenna area $k at [box values] um"
}
puts "antenna check reached its end"
quit -noprompt
