# beryl-lock: xschem's start file for the leaf cells. It sources the kit's xschemrc (symbols, models'
# paths) and adds this folder to the symbol path; the netlister (make netlist) reads it in batch.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0
