// beryl_logic: the receiver slice's control logic for the single lane, top level: one beryl_lanectl (the
// lane's registers, sequencer, calibration, acquisition, lock detect, pump code and recovered-data domain)
// with its own reference loop: grant tied high (the loop is the lane's throughout, so the sequencer never
// waits for it and never sees a grant it did not ask for) and lock detect on the PFD's dn edges
// (SHARED_LOOP 0). The two-lane slice's top, beryl_logic2, holds two of the same beryl_lanectl.
// It runs at 125 MHz on clk, derived from the 125 MHz reference; the PRBS checker and the last 1:2 run on
// the lane's recovered clock clk250, which is not synchronous with it (the data may be 300 ppm off).
//
// Lane pins (circuits/lane.spice, CMOS at vdd): trim[k] = trim_k, calclk, cmp (term_cal);
// code[k] = code_k (centre_dac); icp[k] = icp_k, en (cp); up, dn (pfd); q[k] = q_k, clk250
// (demux15); rstdiv (the dividers' reset, 1 = held); half (5 Gb/s mode) and idle (the idle
// power-down) for the lane's mode pins.
//
// Clock domains and crossings (beryl_lanectl's header gives each):
//   clk     everything but what follows
//   up, dn  a 4-bit Gray counter each (beryl_pfdmon), into clk through two-flop synchronisers
//   clk250  beryl_demux12 and beryl_prbs7chk; reset by beryl_rstsync; their counts reach clk by a
//           request/acknowledge snapshot (beryl_snapshot), in_sync by a two-flop synchroniser,
//           the counters' clear from clk by a toggle (beryl_pulsesync)
//   cmp     asynchronous (term_cal's StrongARM): a two-flop synchroniser (beryl_termcal)
// rst_n (asynchronous, active low) reaches only reset synchronisers (beryl_rstsync), one for each
// domain (clk, clk250, up, dn): each domain's reset asserts at once and is released on its own
// clock's second edge after rst_n rises.
// The clock edge of clk should not fall inside the PFD's reset pulse after each reference edge (the
// fast-slip count of beryl_pfdmon needs it); clk a half period from the reference meets this.
module beryl_logic
  import beryl_pkg::*;
#(
    parameter int PWRUP_CYCLES = 512,
    parameter int PWR_TIMEOUT  = 2048,
    parameter int CAL_TIMEOUT  = 2048,
    parameter int ACQ_TIMEOUT  = 65000,
    parameter int LOCK_TIMEOUT = 16384,
    parameter int WAKE_SETTLE  = 64,
    parameter int WAKE_PULL    = 32,
    parameter int WAKE_TIMEOUT = 1024,
    parameter int ACQ_WIN      = 2048,
    parameter int ACQ_WIN_FINE = 8192,
    parameter int LOCK_WIN     = 2048,
    parameter int WAKE_WIN     = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    // register bus
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [15:0] reg_rdata,
    // termination calibration
    input  logic        cmp,
    output logic        calclk,
    output logic [4:0]  trim,
    // frequency acquisition and loop
    input  logic        up,
    input  logic        dn,
    output logic [CENTRE_BITS-1:0] code,
    output logic [1:0]  icp,
    output logic        en,
    output logic        rstdiv,
    output logic        half,
    output logic        idle,
    output logic        locked,
    // recovered data
    input  logic        clk250,
    input  logic [39:0] q,
    output logic [79:0] q80,
    output logic        q80_valid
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
