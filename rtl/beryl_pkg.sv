// beryl_pkg: constants shared by the logic's modules.
//
// CENTRE_BITS: the centring code's width, centre_dac's bits (circuits/lane.spice's code_0 .. code_8).
// The logic's one definition of it: beryl_acq, beryl_icp, beryl_regs and beryl_logic take their code
// ports and registers from it. The Python side's is beryl/model/params.py's CENTRE_BITS, which
// tests/test_rtl_icp.py holds to this one.
package beryl_pkg;
  localparam int CENTRE_BITS = 9;
  localparam int CENTRE_MAX  = (1 << CENTRE_BITS) - 1;   // the top code
endpackage
