# ----------------------------------------------------------------------------
# write_lef.tcl  LEF abstract of one cell from its GDS
# ----------------------------------------------------------------------------
# Run by make with CELL, GDS, CDL and LEF set in the environment.

proc fail {message} {
    puts stderr "write_lef.tcl: $message"
    exit 1
}

set cell $::env(CELL)

# pin directions from the schematic
set directions {}
set cdl [open $::env(CDL)]
while {[gets $cdl line] >= 0} {
    if {[regexp {^\*\.PININFO\s+(.*)$} $line -> fields]} {
        foreach field $fields {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*):([IOB])$} $field -> pin kind]} {
                fail "PININFO field '$field' in $::env(CDL) is not PIN:I, PIN:O or PIN:B"
            }
            dict set directions $pin $kind
        }
    }
}
close $cdl
if {[dict size $directions] == 0} {
    fail "no *.PININFO line in $::env(CDL)"
}

# layout
gds read $::env(GDS)
load $cell
select top cell

property LEFclass CORE
property LEFsite ExsDoubleSite
property LEFsymmetry "X Y"

# port classes and uses
set found {}
set port [port first]
while {$port != -1} {
    set name [port $port name]
    if {![dict exists $directions $name]} {
        fail "port $name is not in the schematic's PININFO"
    }
    dict set found $name 1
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

foreach name [dict keys $directions] {
    if {![dict exists $found $name]} {
        fail "PININFO pin $name has no labelled port in $::env(GDS)"
    }
}

lef write $::env(LEF) -pinonly
quit -noprompt
