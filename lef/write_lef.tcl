# ----------------------------------------------------------------------------
# write_lef.tcl  LEF abstract of one cell from its GDS
# ----------------------------------------------------------------------------
# Run by make with CELL, GDS, CDL and LEF set in the environment.

set cell $::env(CELL)

# pin directions from the schematic
set directions {}
set cdl [open $::env(CDL)]
while {[gets $cdl line] >= 0} {
    if {[regexp {^\*\.PININFO\s+(.*)$} $line -> fields]} {
        foreach field $fields {
            lassign [split $field :] pin kind
            dict set directions $pin $kind
        }
    }
}
close $cdl
if {[dict size $directions] == 0} {
    puts stderr "write_lef.tcl: no *.PININFO line in $::env(CDL)"
    exit 1
}

# layout
gds read $::env(GDS)
load $cell
select top cell

property LEFclass CORE
property LEFsite ExsDoubleSite
property LEFsymmetry "X Y"

# port classes and uses
set port [port first]
while {$port != -1} {
    set name [port $port name]
    if {![dict exists $directions $name]} {
        puts stderr "write_lef.tcl: port $name is not in the schematic's PININFO"
        exit 1
    }
    switch -- [dict get $directions $name] {
        I {port $name class input}
        O {port $name class output}
        B {port $name class inout}
    }
    switch -- $name {
        VDD     {port $name use power}
        VSS     {port $name use ground}
        default {port $name use signal}
    }
    set port [port $port next]
}

lef write $::env(LEF) -pinonly
quit -noprompt
