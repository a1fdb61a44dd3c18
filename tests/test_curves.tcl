# ----------------------------------------------------------------------------
# test_curves.tcl  Tests of make curves and make datasheet inputs
# ----------------------------------------------------------------------------

source [file join $project scripts curves.tcl]
source [file join $project scripts datasheet.tcl]

# Corners
test curves-corners {the sign-off corners as the limits file gives them} -body {
    set corners [curve::corners]
    lmap name {typ slow fast} {
        dict with corners $name {list $process $vdd $temp $passives $vddd}
    }
} -result {{tt 3.3 27 typ 1.2} {ss 2.5 -40 wcs 1.08} {ff 3.6 125 bcs 1.32}}

# Refused arguments
test curves-bad-workers {a worker count that is not a whole number is refused} -body {
    curves::check abc
} -returnCodes error -result {WORKERS 'abc' is not a whole number from 1 to 64}

test curves-zero-workers {no workers is refused} -body {
    curves::check 0
} -returnCodes error -result {WORKERS '0' is not a whole number from 1 to 64}

test curves-make-refuses {make curves with a bad worker count fails and changes nothing} -body {
    set folders [list [file join $project build curves] [file join $project runs curves]]
    set before [lmap folder $folders {
        lmap path [lsort [glob -nocomplain -directory $folder *]] {list $path [file mtime $path]}
    }]
    set status [catch {exec make -s -C $project curves WORKERS=abc 2>@1} output]
    set after [lmap folder $folders {
        lmap path [lsort [glob -nocomplain -directory $folder *]] {list $path [file mtime $path]}
    }]
    list $status [string match "*WORKERS 'abc'*" $output] [expr {$before eq $after}]
} -result {1 1 1}

# Start-up grid
test curves-at {linear interpolation between samples and held ends} -body {
    set times {0 1 2}
    set values {0 10 30}
    lmap t {-1 0.5 1.5 3} {curve::at $times $values $t}
} -match near_list -result {{0 0} {5 1e-12} {20 1e-12} {30 0}}

# Datasheet inputs
test datasheet-mc-table {a make mc table gives its rows and target, unstarted samples as NaN} -body {
    lassign [datasheet::mc_table mc_not_started [file join [file dirname [info script]] cases]] rows target
    list [llength $rows] $target [llength [lsearch -all -index 2 $rows NaN]]
} -result {40 1.205390 5}

test datasheet-missing-curve {a missing curve table is named} -body {
    datasheet::curve_table vref_temp-nowhere
} -returnCodes error -result {missing runs/curves/vref_temp-nowhere.txt (make curves)}
