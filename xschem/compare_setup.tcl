# netgen setup for the compare of an xschem netlist (build/xschem/CELL.spice) with the hand-written
# circuits/CELL.spice (beryl/views/xschemcheck.py). It reads the kit's LVS setup first, then puts back
# what that setup leaves out for layout-versus-schematic and a compare of two schematics must keep:
#   ng (MOS fingers), Nx (HBT emitters) and b (resistor bends), which the kit's setup deletes;
#   sizes to a part in a million, where the kit allows 1% (a layout's grid).
# The capacitor and resistor values of the estimated wire loads are compared by netgen as C and R
# elements once their corner factors resolve: the compare prepends .param cap_cpara=1 res_rpara=1.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

foreach circ {-circuit1 -circuit2} cells [list $cells1 $cells2] {
    foreach dev {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
        if {[lsearch $cells $dev] >= 0} {
            property "$circ $dev" create {ng integer}
            property "$circ $dev" tolerance {w 1e-6} {l 1e-6}
        }
    }
    foreach dev {npn13G2 npn13G2l npn13G2v} {
        if {[lsearch $cells $dev] >= 0} {
            property "$circ $dev" create {Nx integer}
        }
    }
    foreach dev {rppd rhigh rsil} {
        if {[lsearch $cells $dev] >= 0} {
            property "$circ $dev" create {b integer}
            property "$circ $dev" tolerance {w 1e-6} {l 1e-6}
        }
    }
    foreach dev {c r} {
        if {[lsearch $cells $dev] >= 0} {
            property "$circ $dev" tolerance {value 1e-6}
        }
    }
    foreach dev {cap_cmim cap_rfcmim} {
        if {[lsearch $cells $dev] >= 0} {
            property "$circ $dev" tolerance {area 1e-6} {perimeter 1e-6}
        }
    }
}
