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

lassign [bench::ac_cells $cells] quiet full
set values [bench::seeded_run psrr_ac [list bench::psrr_deck $vdd {}] $settled $quiet $full]

puts [format "psrr_1k_db = %.2f" [bench::value $values psrr_1k_db]]
puts [format "psrr_100k_db = %.2f" [bench::value $values psrr_100k_db]]
