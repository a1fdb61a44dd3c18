# ----------------------------------------------------------------------------
# psrr_bench.tcl  Supply rejection of VREF at 1 kHz and 100 kHz
# ----------------------------------------------------------------------------
# VDD reaches the macro through 10 Ohm of source impedance. The operating
# point is seeded from a start-up transient and checked against it; the AC
# deck leaves the shorted dummies out, and first the start-up as well
# (bench::seeded_run).

source [file join [file dirname [info script]] .. scripts lib bench.tcl]

set vdd [bench::setting SIGNOFF_VDD]
set cells [bench::setting SIGNOFF_NETLIST]
set settled [bench::settle psrr_settle $cells 16 $vdd]

set text [bench::read_file $cells]
set quiet [file join [bench::folder] cells_small_signal.spice]
bench::write_file $quiet [bench::small_signal_cells $text]
set full [file join [bench::folder] cells_without_dummies.spice]
bench::write_file $full [bench::without_shorted $text]
proc ac_deck {vdd op_lines cells} {
    join [list [bench::preamble "supply rejection" $cells 16] \
        "VSUP   vdd_s  0  DC $vdd AC 1" \
        "RSUP   vdd_s  VDD  10" \
        "VSUPD  VDDD   0  DC {vddd}" \
        $op_lines \
        "ac dec 20 10 10meg" \
        "let rejection = -db(v(VREF)/v(VDD))" \
        "meas ac psrr_1k_db find rejection at=1k" \
        "meas ac psrr_100k_db find rejection at=100k" \
        ".endc" \
        ".end"] \n
}
set values [bench::seeded_run psrr_ac [list ac_deck $vdd] $settled $quiet $full]

puts [format "psrr_1k_db = %.2f" [bench::value $values psrr_1k_db]]
puts [format "psrr_100k_db = %.2f" [bench::value $values psrr_100k_db]]
