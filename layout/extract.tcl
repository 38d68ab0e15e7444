# Merged extraction of a drawn block

# Cell, layout, schematic and output come from the environment, so that one script
# serves every drawn block.
foreach name {CELL GDS SCHEMATIC OUT} {
    if {![info exists env(EXTRACT_$name)]} {
        puts "extract: EXTRACT_$name is not set"
        quit -noprompt
    }
}
set cell $env(EXTRACT_CELL)

# read the port order from the schematic's netlist
set channel [open $env(EXTRACT_SCHEMATIC) r]
set ports {}
foreach line [split [read $channel] \n] {
    if {[regexp -nocase "^\\**\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
        set ports [regexp -all -inline {\S+} $rest]
        break
    }
}
close $channel
if {[llength $ports] == 0} {
    puts "extract: $env(EXTRACT_SCHEMATIC) has no .subckt $cell"
    quit -noprompt
}

# load the drawn GDS
gds read $env(EXTRACT_GDS)
load $cell
select top cell

# Ports in the schematic's order; every other label stays a plain net name.
# Magic makes a port of every label that it reads from a GDS.
set index 1
foreach port $ports {
    port $port index $index
    incr index
}
set extra {}
for {set i [port first]} {$i >= 0 && $i <= [port last]} {incr i} {
    if {![port $i exists]} continue
    set name [port $i name]
    if {[lsearch -exact $ports $name] < 0} {lappend extra $name}
}
foreach name $extra {
    port $name remove
    puts "extract: $name kept as an inner net"
}

# Extract devices and capacitance, no resistance.
# merge aggressive writes the parallel fingers of one device as one instance with m.
file mkdir [file dirname $env(EXTRACT_OUT)]
cd [file dirname $env(EXTRACT_OUT)]
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o [file tail $env(EXTRACT_OUT)]

# Mark every MOS as drawn: pre_layout=0 takes the kit's schematic allowance for overlap
# and poly length out, since the extraction carries the drawn wiring instead. A device
# without it is simulated with both.
set channel [open [file tail $env(EXTRACT_OUT)] r]
set lines [split [read $channel] \n]
close $channel
set marked 0
set result {}
foreach line $lines {
    if {[regexp {^X\S+(\s+\S+){4}\s+sg13_(lv|hv)_(nmos|pmos)\s} $line]} {
        append line " pre_layout=0"
        incr marked
    }
    lappend result $line
}
puts "extract: $marked MOS instances marked as drawn"

# Give an island that only capacitors reach a path to VSS of 1e15 ohm, so that the
# operating point can be solved. Magic leaves such a piece of poly at one head of
# every rppd when it reads the GDS back.
set wired $ports
set coupled {}
foreach line $result {
    set words [regexp -all -inline {\S+} $line]
    switch -regexp -- [lindex $words 0] {
        {^X} {lappend wired {*}[lrange [lsearch -all -inline -not -glob $words *=*] 1 end-1]}
        {^C} {lappend coupled {*}[lrange $words 1 2]}
    }
}
set floating {}
foreach net [lsort -unique $coupled] {
    if {[lsearch -exact $wired $net] < 0} {lappend floating $net}
}
set index [lsearch -glob $result {.ends*}]
set ties [lmap net $floating {format "Rfloat%d %s VSS 1e15" [lsearch -exact $floating $net] $net}]
set result [linsert $result $index {*}$ties]
puts "extract: [llength $floating] floating islands tied to VSS"

set channel [open [file tail $env(EXTRACT_OUT)] w]
puts -nonewline $channel [join $result \n]
close $channel
puts "extract: wrote $env(EXTRACT_OUT)"
quit -noprompt
