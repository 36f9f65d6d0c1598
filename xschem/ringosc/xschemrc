# The kit's set-up, then the sizing script's parameters for tcleval() in
# device attributes, so every size reaches the netlist as a number
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

source [file join [file dirname [file normalize [info script]]] .. .. potarc sizing params.tcl]
set top_is_subckt 1

proc sz {name} {
    dict get $::params $name
}
