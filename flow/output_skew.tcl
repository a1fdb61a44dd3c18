# ----------------------------------------------------------------------------
# output_skew.tcl  Skew of the register's CODE outputs at the slow corner
# ----------------------------------------------------------------------------
# Run after make flow, from the project's root:
#   sta -no_splash -exit flow/output_skew.tcl
# The skew is the latest arrival of any CODE bit less the earliest, with
# the routed netlist and its parasitics on the slow library.

set base build/flow/results/ihp-sg13g2/fennel_trimreg/base
foreach file [list 6_final.v 6_final.sdc 6_final.spef] {
    if {![file isfile [file join $base $file]]} {
        error "no [file join $base $file]: run make flow first"
    }
}

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_verilog [file join $base 6_final.v]
link_design fennel_trimreg
read_sdc [file join $base 6_final.sdc]
read_spef [file join $base 6_final.spef]
set_propagated_clock [all_clocks]

# Arrival at each output, latest and earliest path
set latest {}
set earliest {}
foreach port [get_ports -filter "direction == output"] {
    foreach kind {max min} {
        set points [get_property [find_timing_paths -to $port -path_delay $kind] points]
        set arrival [get_property [lindex $points end] arrival]
        puts [format "%-8s %s arrival %.3f ns" [get_full_name $port] $kind $arrival]
        lappend [expr {$kind eq "max" ? "latest" : "earliest"}] $arrival
    }
}
puts [format "code_skew_ns = %.3f" [expr {[tcl::mathfunc::max {*}$latest] - [tcl::mathfunc::min {*}$earliest]}]]
