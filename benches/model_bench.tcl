# ----------------------------------------------------------------------------
# model_bench.tcl  Verilog-A model against the transistors
# ----------------------------------------------------------------------------
# The model's parameters come from block runs at the corner of the run, and
# the model is then swept beside the whole macro at codes 0, 16 and 31
# (scripts/lib/model.tcl). err_mv is the largest difference in VREF.

source [file join [file dirname [info script]] .. scripts lib model.tcl]

set folder [bench::folder]
set header [bench::setting SIGNOFF_HEADER]
set cells [file join $folder cells_without_dummies.spice]
bench::write_file $cells [bench::without_shorted [bench::read_file [bench::setting SIGNOFF_NETLIST]]]
file copy -force [file join [bench::setting SPICE_USERINIT_DIR] .spiceinit] $folder

set result [model::check $folder ".include $header" $cells \
    [bench::setting SIGNOFF_VDD] [bench::setting SIGNOFF_VDDD]]

foreach line [model::figure_lines $result] {
    puts $line
}
