# Every label of the top cell becomes a port, and the inside is hidden under obstructions.
gds read $::env(GDS)
load centroid
select top cell

# PORTS, in the schematic's order
# Magic writes a pin's DIRECTION from its port class and its USE from its port use, so both
# are set on each port before the abstract is written.
set ports {}
for {set k 1} {$k <= 16} {incr k} {
    lappend ports ph$k input analog
}
lappend ports vb_first input analog vb_last input analog vc output analog out tristate analog \
    oe input signal
for {set k 0} {$k <= 4} {incr k} {
    lappend ports trim$k input signal
}
for {set k 1} {$k <= 16} {incr k} {
    lappend ports en$k input signal
}
lappend ports ibias input analog vdd inout power vss inout ground

# vdd and vss are labelled on the metal4 pin layer, which Magic reads as ports already.
foreach {name class use} $ports {
    if {$name ni {vdd vss}} {
        findlabel $name
        port make
    }
    port $name class $class
    port $name use $use
}

lef write $::env(LEF) -hide
quit -noprompt
