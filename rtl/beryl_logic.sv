// beryl_logic: the single receiver lane's control logic, top level (circuits/lane.spice: the lane with
// its own reference loop, div40 and PFD). One beryl_lanectl, whose header gives the blocks, the lane's
// pins and the clock domains, with the reference loop its own: SHARED = 0 (lock detect counts the PFD's
// dn edges) and grant tied high (the lane never waits for the loop).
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
  logic req_unused;

  beryl_lanectl #(
      .SHARED(1'b0), .PWRUP_CYCLES(PWRUP_CYCLES), .PWR_TIMEOUT(PWR_TIMEOUT), .CAL_TIMEOUT(CAL_TIMEOUT),
      .ACQ_TIMEOUT(ACQ_TIMEOUT), .LOCK_TIMEOUT(LOCK_TIMEOUT), .WAKE_SETTLE(WAKE_SETTLE),
      .WAKE_PULL(WAKE_PULL), .WAKE_TIMEOUT(WAKE_TIMEOUT), .ACQ_WIN(ACQ_WIN), .ACQ_WIN_FINE(ACQ_WIN_FINE),
      .LOCK_WIN(LOCK_WIN), .WAKE_WIN(WAKE_WIN)
  ) u_lane (
      .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
      .reg_re(reg_re), .reg_rdata(reg_rdata), .cmp(cmp), .calclk(calclk), .trim(trim), .up(up), .dn(dn),
      .code(code), .icp(icp), .en(en), .rstdiv(rstdiv), .half(half), .idle(idle), .locked(locked),
      .clk250(clk250), .q(q), .q80(q80), .q80_valid(q80_valid), .grant(1'b1), .req(req_unused));
endmodule
