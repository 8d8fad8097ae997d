# flattens build/layout/$CELL.gds and writes $CELL.spice with identical parallel
# fingers merged into one device and every extracted capacitor kept

drc off
set cell $env(CELL)
gds read ../layout/$cell.gds
if {[cellname list exists $cell] eq 0} {
    error "no cell $cell in ../layout/$cell.gds"
}

# the flat copy takes the cell's own name, so the subcircuit keeps it
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
select top cell
expand
flatten $cell
load $cell

extract do local
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $cell.spice
quit -noprompt
