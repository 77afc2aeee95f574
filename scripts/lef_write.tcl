# Magic abstract of one cell
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/lef_write.tcl
# with CELL, GDS, OUT (the LEF to write) and PORTS set in the environment. PORTS is the cell's port
# list from its record, one "name direction use" line a port: python -m sg13cml.records CELL > PORTS

foreach name {CELL GDS OUT PORTS} {
    if {![info exists env($name)]} {
        puts stderr "lef_write.tcl: $name is not set"
        exit 1
    }
}
set cell $env(CELL)
set gds $env(GDS)
set lef $env(OUT)

# Read the port list
if {[catch {open $env(PORTS)} handle]} {
    puts stderr "lef_write.tcl: cannot read $env(PORTS)"
    exit 1
}
set ports($cell) {}
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] eq ""} { continue }
    if {[llength $line] != 3} {
        puts stderr "lef_write.tcl: $env(PORTS): cannot read the line '$line'"
        exit 1
    }
    lappend ports($cell) {*}$line
}
close $handle
if {[llength $ports($cell)] == 0} {
    puts stderr "lef_write.tcl: $env(PORTS) lists no port"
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
set present {}
set port [port first]
while {$port != -1} {
    set name [port $port name]
    if {[lsearch -exact $names $name] < 0} { lappend inner $name } else { lappend present $name }
    set port [port $port next]
}
foreach name $inner { port $name remove }

# Check every port before numbering, because Magic only warns about an unknown port name
foreach name $names {
    if {[lsearch -exact $present $name] < 0} {
        puts stderr "lef_write.tcl: cell $cell has no label $name"
        exit 1
    }
}
set index 1
foreach {name direction use} $ports($cell) {
    port $name index $index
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
