# pa_ctrl through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
set work [file join $root build flow]
set platform_dir [file join $flow_home platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 pa_ctrl base]
set reports [file join $work reports ihp-sg13g2 pa_ctrl base]
set logs [file join $work logs ihp-sg13g2 pa_ctrl base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc step {message} {
    puts "flow: $message"
    flush stdout
}

foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not installed"}
}
if {![file isfile [file join $flow_home Makefile]]} {fail "no stock flow in $flow_home"}

# Start from an empty run folder
foreach folder {results reports logs objects} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# Run the stock flow through routing
# Make runs inside build/flow, because the flow writes some files in its working folder.
step "synthesis to detailed routing on $cores cores (log in build/flow/make.log)"
set here [pwd]
cd $work
set code [catch {
    exec make -f [file join $flow_home Makefile] FLOW_HOME=$flow_home \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores \
        route >& [file join $work make.log]
} message]
cd $here
if {$code} {fail "the stock flow stopped: $message"}

# Time each corner alone
foreach {corner library} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    step "timing the $corner corner with a 5 % derate"
    set env(PA_CTRL_LIB) [file join $platform_dir lib $library]
    set env(PA_CTRL_ODB) [file join $results 5_route.odb]
    set env(PA_CTRL_SDC) [file join $results 5_route.sdc]
    set env(PA_CTRL_TIMING_REPORT) [file join $work timing_$corner.rpt]
    set env(PLATFORM_DIR) $platform_dir
    file delete $env(PA_CTRL_TIMING_REPORT)
    if {[catch {
        exec openroad -no_init -exit -threads 1 [file join $root flow timing.tcl] \
            >& [file join $work timing_$corner.log]
    } message]} {
        fail "timing at the $corner corner failed: $message (log in build/flow/timing_$corner.log)"
    }
}

# Print the figures
step "reading the reports"
set code [catch {
    exec tclsh [file join $root flow report.tcl] [file join $logs 5_2_route.log] \
        [file join $reports 5_route_drc.rpt] [file join $work timing_slow.rpt] \
        [file join $work timing_fast.rpt] 2>@ stderr
} output]
if {$code} {fail "the reports could not be read"}
puts $output
