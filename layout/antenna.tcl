# Magic's antenna check on a drawn cell. The GDS is named by CHANNEL_GDS, and the .ext files
# are written to the working folder.
if {![file readable $env(CHANNEL_GDS)]} {
    puts "antenna check stopped: cannot read $env(CHANNEL_GDS)"
    quit -noprompt
}
gds read $env(CHANNEL_GDS)
load lerbias_channel
foreach block {lerbias_dac lerbias_buffer lerbias_filter} {
    if {[lsearch [cellname list children lerbias_channel] $block] < 0} {
        puts "antenna check stopped: lerbias_channel holds no $block"
        quit -noprompt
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
