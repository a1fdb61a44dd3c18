# ----------------------------------------------------------------------------
# psrr_bench.tcl  Supply rejection of VREF at 1 kHz and 100 kHz
# ----------------------------------------------------------------------------
# VDD reaches the macro through 10 Ohm of source impedance. The operating
# point is seeded from a start-up transient and checked against it, on the
# whole circuit, start-up included (bench::seeded_run). Where no operating
# point of the circuit is the settled state (ff devices with wcs passives,
# 3.6 V, 125 C), the rejection is read from a transient instead, with
# 10 mV at 1 kHz and at 100 kHz on VDD, and the bench says so.

source [file join [file dirname [info script]] .. scripts lib bench.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set cells [bench::setting SIGNOFF_NETLIST]
set settled [bench::settle psrr_settle $cells 16 $vdd]

# ----------------------------------------------------------------------------
# Rejection from a transient
# ----------------------------------------------------------------------------
# The part starts on the ramp, the two tones start at 200 us, and the
# Fourier analysis of the last 1 ms (one period of 1 kHz, the 100 kHz tone
# its 100th harmonic) gives both amplitudes at the macro's VDD pin and at
# VREF.
proc psrr_transient {vdd cells} {
    set deck [join [list [bench::preamble "supply rejection, transient" $cells 16] \
        "VSUP   vdd_s   0      PWL(0 0 10u $vdd)" \
        "VTONE1 vdd_s   tone   SIN(0 10m 1k 200u)" \
        "VTONE2 tone    rip    SIN(0 10m 100k 200u)" \
        "RSUP   rip     VDD    10" \
        "VSUPD  VDDD    0      PWL(0 0 10u {vddd})" \
        ".option method=gear" \
        ".control" \
        "set nfreqs=101" \
        "set fourgridsize=8192" \
        "tran 100n 2.2m 0 200n" \
        "fourier 1k v(VDD) v(VREF)" \
        ".endc" ".end"] \n]
    set log [bench::run psrr_tran $deck]
    set amplitudes {}
    # one section of the log a node, each starting at its title
    set sections [lrange [split [string map [list "Fourier analysis for " \x01] $log] \x01] 1 end]
    foreach section $sections {
        if {![regexp {^v\((\w+)\):(.*)$} $section -> node body]} {
            error "psrr_tran: unparsed Fourier section '[string range $section 0 40]'"
        }
        foreach harmonic {1 100} {
            if {![regexp -line "^\\s*$harmonic\\s+\\S+\\s+(\\S+)" $body -> magnitude]} {
                error "psrr_tran: no harmonic $harmonic of v($node) in the Fourier output"
            }
            dict set amplitudes [string tolower $node],$harmonic $magnitude
        }
    }
    set result {}
    foreach {name harmonic} {psrr_1k_db 1 psrr_100k_db 100} {
        foreach node {vdd vref} {
            if {![dict exists $amplitudes $node,$harmonic]} {
                error "psrr_tran: no Fourier output of v($node)"
            }
        }
        dict set result $name [expr {20 * log10([dict get $amplitudes vdd,$harmonic] / [dict get $amplitudes vref,$harmonic])}]
    }
    return $result
}

if {[catch {bench::seeded_run psrr_ac [list bench::psrr_deck $vdd {}] $settled [bench::ac_cells $cells]} values]} {
    puts "psrr: $values"
    puts "psrr: rejection from a transient with 10 mV at 1 kHz and 100 kHz on VDD, since no AC operating point was the settled state"
    set values [psrr_transient $vdd $cells]
}

puts [format "psrr_1k_db = %.2f" [bench::value $values psrr_1k_db]]
puts [format "psrr_100k_db = %.2f" [bench::value $values psrr_100k_db]]
