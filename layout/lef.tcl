# LEF abstract of one drawn cell, named by DRAWN_CELL in the GDS named by DRAWN_GDS, written
# to CELL.magic.lef in the working folder. -hide keeps the ports as pins and covers the rest
# with obstruction.
foreach name {DRAWN_GDS DRAWN_CELL} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "lef stopped: $name is not set"
        quit -noprompt
    }
}
set cell $env(DRAWN_CELL)
gds read $env(DRAWN_GDS)
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "lef stopped: $env(DRAWN_GDS) holds no cell $cell"
    quit -noprompt
}
load $cell
lef write $cell.magic.lef -hide
quit -noprompt
