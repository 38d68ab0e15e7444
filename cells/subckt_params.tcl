# Parameters of a top-level subcircuit

# xschem writes a cell netlisted as the top level without the parameters of its symbol,
# and ngspice refuses an instance parameter that its subcircuit does not declare, so the
# symbol's defaults are written onto the .subckt line.
source [file join [file dirname [file normalize [info script]]] .. doc text.tcl]

lassign $argv symbol netlist
if {$symbol eq "" || $netlist eq ""} {
    puts stderr "usage: tclsh subckt_params.tcl SYMBOL NETLIST"
    exit 1
}

# read the symbol's template
if {![regexp {template="([^"]*)"} [read_text $symbol] -> template]} {
    puts stderr "subckt_params: $symbol has no template"
    exit 1
}
set parameters {}
foreach word [regexp -all -inline {\S+=\S+} $template] {
    if {![regexp -nocase {^(name|spiceprefix)=} $word]} {lappend parameters $word}
}
if {[llength $parameters] == 0} {
    puts stderr "subckt_params: the template of $symbol holds no parameter"
    exit 1
}

# put them on the .subckt line
set lines [split [read_text $netlist] \n]
set count 0
set result {}
foreach line $lines {
    if {[regexp {^\**\.subckt\s} $line]} {
        append line " [join $parameters]"
        incr count
    }
    lappend result $line
}
if {$count != 1} {
    puts stderr "subckt_params: $netlist has $count .subckt lines, not 1"
    exit 1
}
write_text $netlist [join $result \n]
puts "subckt_params: $netlist takes [join $parameters]"
