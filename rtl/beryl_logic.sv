// beryl_logic: the receiver slice's control logic for the single lane, top level: one beryl_lanectl (the
// lane's registers, sequencer, calibration, acquisition, lock detect, pump code and recovered-data domain;
// its header gives the lane's pins, the clock domains and their crossings) with its own reference loop
// (div40 and the PFD), and that loop's power controller (beryl_refpwr): the loop is the lane's alone, so
// grant is the controller's ready, and the loop is powered down whenever the lane does not ask for it
// (LOCK, DATA, IDLE, WAKE, WAKELOCK, FAIL, OFF, and PWRUP until its wait's end: lock detect and the wake
// detector count the lane's own word clock, beryl_wordmon). When it asks (the end of PWRUP's wait through
// PFDWAIT, CAL and ACQ: a start, a re-acquisition after a lost lock, a wake that falls back to ACQ),
// refoff falls, rstref REF_WAKE cycles later, and grant REF_RUN cycles after that; PWRUP's last count
// and ACQ wait for it (ACQ's time-out counts from the grant). The two-lane slice's top, beryl_logic2,
// holds two of the same beryl_lanectl and one beryl_refpwr for the shared loop. It runs at 125 MHz on
// clk, derived from the 125 MHz reference; the PRBS checker and the last 1:2 run on the lane's recovered
// clock clk250 (circuits/lane.spice's demux15), not synchronous with it.
//
// The reference loop's pins (CMOS at vdd, registered): refoff (1 = div40's CML stages off, their rail
// switch open) and rstref (1 = div40 held in reset); rstdiv holds the word clock's dividers only.
module beryl_logic
  import beryl_pkg::*;
#(
    // the sequencer's waits and time-outs and the detectors' windows, in clk cycles (beryl_lanectl's)
    parameter int PWRUP_CYCLES = 512, PWR_TIMEOUT = 2048, CAL_TIMEOUT = 2048, ACQ_TIMEOUT = 65000,
    parameter int LOCK_TIMEOUT = 16384, WAKE_SETTLE = 64, WAKE_PULL = 32, WAKE_TIMEOUT = 1024,
    parameter int ACQ_WIN = 2048, ACQ_WIN_FINE = 8192, LOCK_WIN = 2048,
    parameter int WAKE_WIN     = 128,
    // the reference loop's power-up (beryl_refpwr's header)
    parameter int REF_WAKE = 8, REF_RUN = 8
) (
    input  logic clk, rst_n,
    // the register bus (beryl_regs)
    input  logic [4:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_we, input logic reg_re,
    output logic [15:0] reg_rdata,
    // the lane: termination calibration, then acquisition, loop and mode
    input  logic cmp, output logic calclk, output logic [4:0] trim,
    input  logic up, input logic dn, output logic [CENTRE_BITS-1:0] code, output logic [1:0] icp,
    output logic en, output logic rstdiv, output logic half, output logic idle, output logic locked,
    // the reference loop's power and reset
    output logic refoff, output logic rstref,
    // the recovered data
    input  logic clk250, input logic [39:0] q, output logic [79:0] q80, output logic q80_valid
);
  logic req;              // the lane asks for its reference loop
  logic ready;            // the loop is up: the lane's grant
  logic rstc_n;           // clk's domain reset (the power controller's)

  beryl_rstsync u_rstc (.clk(clk), .rst_n(rst_n), .rst_n_sync(rstc_n));

  beryl_refpwr #(.REF_WAKE(REF_WAKE), .REF_RUN(REF_RUN)) u_refpwr (
      .clk(clk), .rst_n(rstc_n), .req(req), .refoff(refoff), .rstref(rstref), .ready(ready));

  beryl_lanectl #(
      .PWRUP_CYCLES(PWRUP_CYCLES), .PWR_TIMEOUT(PWR_TIMEOUT), .CAL_TIMEOUT(CAL_TIMEOUT),
      .ACQ_TIMEOUT(ACQ_TIMEOUT), .LOCK_TIMEOUT(LOCK_TIMEOUT), .WAKE_SETTLE(WAKE_SETTLE),
      .WAKE_PULL(WAKE_PULL), .WAKE_TIMEOUT(WAKE_TIMEOUT), .ACQ_WIN(ACQ_WIN), .ACQ_WIN_FINE(ACQ_WIN_FINE),
      .LOCK_WIN(LOCK_WIN), .WAKE_WIN(WAKE_WIN)
  ) u_lane (
      .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_re(reg_re),
      .reg_rdata(reg_rdata), .start_in(1'b0), .cmp(cmp), .calclk(calclk), .trim(trim), .up(up), .dn(dn), .code(code),
      .icp(icp), .en(en), .rstdiv(rstdiv), .half(half), .idle(idle), .locked(locked), .clk250(clk250), .q(q),
      .q80(q80), .q80_valid(q80_valid), .grant(ready), .req(req));
endmodule
