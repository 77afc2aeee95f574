# Magic abstract of one cell
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/lef_write.tcl
# with CELL, GDS and OUT (the LEF to write) set in the environment.

foreach name {CELL GDS OUT} {
    if {![info exists env($name)]} {
        puts stderr "lef_write.tcl: $name is not set"
        exit 1
    }
}
set cell $env(CELL)
set gds $env(GDS)
set lef $env(OUT)

# Port order, direction and use of each cell
set ports(cml_buf_1) {
    A input signal
    A_N input signal
    Y output signal
    Y_N output signal
    VBIAS input analog
    VDD inout power
    VSS inout ground
}
set ports(cml_bias_1) {
    VBIAS output analog
    VDD inout power
    VSS inout ground
}

if {![info exists ports($cell)]} {
    puts stderr "lef_write.tcl: no port list for cell $cell"
    exit 1
}

# Read the layout
puts "lef_write.tcl: reading $gds"
gds read $gds
load $cell
select top cell

# Make the pin labels ports, in the schematic's order, and leave other
# labels (inner nets that benches probe) as plain labels
port makeall
set names {}
foreach {name direction use} $ports($cell) { lappend names $name }
set inner {}
set port [port first]
while {$port != -1} {
    set name [port $port name]
    if {[lsearch -exact $names $name] < 0} { lappend inner $name }
    set port [port $port next]
}
foreach name $inner { port $name remove }
set index 1
foreach {name direction use} $ports($cell) {
    if {[catch {port $name index $index}]} {
        puts stderr "lef_write.tcl: cell $cell has no label $name"
        exit 1
    }
    port $name class $direction
    port $name use $use
    incr index
}

# Write the abstract
property LEFclass CORE
property LEFsite CmlSite
property LEFsymmetry "X Y"
puts "lef_write.tcl: writing $lef"
lef write $lef
quit -noprompt
