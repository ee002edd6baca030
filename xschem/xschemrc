# The kit's rc reads PDK from the environment, which may name another kit here.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
set spiceprefix 1
