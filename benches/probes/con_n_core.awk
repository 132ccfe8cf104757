# ----------------------------------------------------------------------------
# con_n_core.awk  CO_N-output mirror core from the exs_fa_mirror_1 CDL
# ----------------------------------------------------------------------------
# The CO inverter is left out, so CO_N becomes the carry output. The kit's
# ngspice models are subcircuits, so every M device becomes an X instance.

BEGIN {
    print "* CO_N-output mirror core, written by benches/probes/con_n_core.awk"
    print "* from " ARGV[1] " less its CO inverter"
}

toupper($1) == ".SUBCKT" {
    print ".SUBCKT probe_con_n CO_N S A B CI VDD VSS"
    next
}

/^\*\.PININFO/ {
    print "*.PININFO CO_N:O S:O A:I B:I CI:I VDD:B VSS:B"
    next
}

# CO inverter: the devices whose drain is CO
/^M/ && $2 == "CO" {
    dropped++
    next
}

/^M/ {
    print "X" $0
    next
}

{ print }

END {
    if (dropped != 2) {
        print "con_n_core.awk: expected the two devices of the CO inverter, found " dropped > "/dev/stderr"
        exit 1
    }
}
