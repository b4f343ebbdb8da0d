// beryl_logic: the receiver slice's control logic for the single lane, top level: one beryl_lanectl (the
// lane's registers, sequencer, calibration, acquisition, lock detect, pump code and recovered-data domain;
// its header gives the lane's pins, the clock domains and their crossings) with its own reference loop:
// grant tied high (the loop is the lane's throughout, so the sequencer never waits for it and never sees a
// grant it did not ask for) and lock detect on the PFD's dn edges (SHARED_LOOP 0). The two-lane slice's
// top, beryl_logic2, holds two of the same beryl_lanectl. It runs at 125 MHz on clk, derived from the
// 125 MHz reference; the PRBS checker and the last 1:2 run on the lane's recovered clock clk250
// (circuits/lane.spice's demux15), not synchronous with it.
module beryl_logic
  import beryl_pkg::*;
#(
    // the sequencer's waits and time-outs and the detectors' windows, in clk cycles (beryl_lanectl's)
    parameter int PWRUP_CYCLES = 512, PWR_TIMEOUT = 2048, CAL_TIMEOUT = 2048, ACQ_TIMEOUT = 65000,
    parameter int LOCK_TIMEOUT = 16384, WAKE_SETTLE = 64, WAKE_PULL = 32, WAKE_TIMEOUT = 1024,
    parameter int ACQ_WIN = 2048, ACQ_WIN_FINE = 8192, LOCK_WIN = 2048,
    parameter int WAKE_WIN     = 128
) (
    input  logic clk, rst_n,
    // the register bus (beryl_regs)
    input  logic [4:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_we, input logic reg_re,
    output logic [15:0] reg_rdata,
    // the lane: termination calibration, then acquisition, loop and mode
    input  logic cmp, output logic calclk, output logic [4:0] trim,
    input  logic up, input logic dn, output logic [CENTRE_BITS-1:0] code, output logic [1:0] icp,
    output logic en, output logic rstdiv, output logic half, output logic idle, output logic locked,
    // the recovered data
    input  logic clk250, input logic [39:0] q, output logic [79:0] q80, output logic q80_valid
);
  logic req_unused;       // the lane's request: its own loop needs no arbiter

  beryl_lanectl #(
      .PWRUP_CYCLES(PWRUP_CYCLES), .PWR_TIMEOUT(PWR_TIMEOUT), .CAL_TIMEOUT(CAL_TIMEOUT),
      .ACQ_TIMEOUT(ACQ_TIMEOUT), .LOCK_TIMEOUT(LOCK_TIMEOUT), .WAKE_SETTLE(WAKE_SETTLE),
      .WAKE_PULL(WAKE_PULL), .WAKE_TIMEOUT(WAKE_TIMEOUT), .ACQ_WIN(ACQ_WIN), .ACQ_WIN_FINE(ACQ_WIN_FINE),
      .LOCK_WIN(LOCK_WIN), .WAKE_WIN(WAKE_WIN), .SHARED_LOOP(1'b0)
  ) u_lane (
      .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_re(reg_re),
      .reg_rdata(reg_rdata), .start_in(1'b0), .cmp(cmp), .calclk(calclk), .trim(trim), .up(up), .dn(dn), .code(code),
      .icp(icp), .en(en), .rstdiv(rstdiv), .half(half), .idle(idle), .locked(locked), .clk250(clk250), .q(q),
      .q80(q80), .q80_valid(q80_valid), .grant(1'b1), .req(req_unused));
endmodule
