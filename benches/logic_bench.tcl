# ----------------------------------------------------------------------------
# logic_bench.tcl  Trim register reset test and bench around the model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts lib bench.tcl]
source [file join [file dirname [info script]] logic sequence.tcl]

namespace eval logic {
    variable seed 11
    variable reset_checks 6
}

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH"
    }
    return $path
}

proc logic::project_file {path} {
    set full [file join $bench::root $path]
    if {![file isfile $full]} {
        error "$path does not exist"
    }
    return $full
}

# Corner values where signoff gives them, else the typical corner
proc logic::setting_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------

# Unknown output bits after reset
proc logic::reset_test {folder} {
    variable reset_checks
    set program [file join $folder reset_tb.vvp]
    exec [tool iverilog] -g2012 -o $program [project_file rtl/fennel_trimreg.sv] \
        [project_file benches/logic/reset_tb.sv] 2>@1
    set log [exec [tool vvp] -n $program 2>@1]
    bench::write_file [file join $folder reset_tb.log] $log

    set values [bench::values $log]
    set checks [bench::value $values reset_checks]
    if {$checks != $reset_checks} {
        error "the reset test made $checks of its $reset_checks checks"
    }
    bench::value $values unknowns
}

# ----------------------------------------------------------------------------
# Register in Icarus, model through OSDI
# ----------------------------------------------------------------------------

# Failed checks of the sequence, as trimreg::failures gives them
proc logic::cosim {folder} {
    variable seed

    exec [tool iverilog] -g2012 -o [file join $folder fennel_trimreg.vvp] \
        [project_file rtl/fennel_trimreg.sv] 2>@1
    set model [project_file model/fennel_ref.va]
    set osdi [file join $folder fennel_ref.osdi]
    if {[catch {exec [tool openvaf] $model -o $osdi 2>@1} message] || ![file isfile $osdi]} {
        error "openvaf did not compile model/fennel_ref.va: $message"
    }

    set steps [trimreg::steps [trimreg::order $seed]]
    bench::write_file [file join $folder trimreg_stimulus.txt] [trimreg::stimulus $steps]
    bench::write_file [file join $folder trimreg_sequence.sp] [trimreg::sequence_deck $steps \
        [setting_or SIGNOFF_VDD 3.3] [setting_or SIGNOFF_VDDD 1.2] [setting_or SIGNOFF_TEMP 27]]

    # Only this folder's .spiceinit is read, which keeps the kit's OSDI models out.
    bench::write_file [file join $folder .spiceinit] "set num_threads=1"
    set ::env(SPICE_USERINIT_DIR) $folder

    set deck [bench::read_file [project_file benches/logic/trimreg_cosim.sp]]
    set log [bench::run trimreg_cosim $deck]

    bench::cosim_ran $log
    set values [bench::values $log]

    set table {}
    for {set code 0} {$code < 32} {incr code} {
        lappend table [bench::value $values table_$code]
    }
    set readings {}
    for {set k 0} {$k < [llength $steps]} {incr k} {
        lappend readings [bench::value $values check_$k]
    }
    set failed [trimreg::failures $table $steps $readings]

    set lines [list [format "%-5s %-9s %-6s %-7s %s" step kind expect decoded vref_v]]
    set k 0
    foreach item $steps reading $readings {
        lappend lines [format "%-5d %-9s %-6d %-7d %.6f" $k [dict get $item kind] \
            [dict get $item expect] [trimreg::nearest $table $reading] $reading]
        incr k
    }
    bench::write_file [file join $folder trimreg_checks.txt] [join $lines \n]
    return [list [llength $steps] $failed]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc logic::main {} {
    set folder [bench::folder]

    puts "unknowns = [reset_test $folder]"

    lassign [cosim $folder] checks failed
    foreach failure $failed {
        lassign $failure k kind expect decoded reading
        puts [format "step %d (%s): VREF %.6f V reads as code %d, expected %d" \
            $k $kind $reading $decoded $expect]
    }
    puts "checks = $checks"
    puts "fails = [llength $failed]"
}

if {[catch {logic::main} message]} {
    puts stderr "logic_bench error: $message"
    exit 1
}
