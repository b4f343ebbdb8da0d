// beryl_lanectl: one receiver lane's control logic: its registers (beryl_regs), sequencer (beryl_seq),
// termination calibration, frequency acquisition, lock detect, pump code, and its recovered-data domain
// (the last 1:2 and the PRBS checker). The single lane's top, beryl_logic, is one of these with its own
// reference loop and that loop's power controller (beryl_refpwr: grant is its ready); the two-lane slice's,
// beryl_logic2, is two of them, the shared loop's arbiter and its power controller. It runs at 125 MHz on
// clk, derived from the 125 MHz reference; the PRBS checker and the last 1:2 run on the lane's recovered
// clock clk250, which is not synchronous with it (the data may be 300 ppm off).
//
// Lane pins (circuits/lane.spice's and circuits/lanerx.spice's, CMOS at vdd): trim[k] = trim_k, calclk,
// cmp (term_cal); code[k] = code_k (centre_dac); icp[k] = icp_k, en (cp); q[k] = q_k, clk250 (demux15);
// rstdiv (the word clock's dividers' reset, 1 = held); half (5 Gb/s mode) and idle (the idle power-down)
// for the lane's mode pins; up, dn from the reference loop's PFD (the lane's own, or the slice's shared
// one). The reference loop's own pins (refoff, rstref) are its power controller's, in the tops.
//
// Lock detect and the wake path's detector count the lane's own word clock (beryl_wordmon: clk250 / 2 at
// full rate, clk250 at half rate, 125 MHz at lock as fdiv is), in the single lane and in the slice alike,
// so that a lane in LOCK, WAKELOCK or DATA needs nothing of the reference loop, which is then powered down;
// the PFD's counts serve only PFDWAIT and acquisition, which run only under grant. (Until issue 25 the
// single lane's counted the PFD's dn edges, a parameter SHARED_LOOP choosing; that path is gone.)
// The loop's request and grant: the lane asks for the loop (req) from the end of its power-up wait
// through PFDWAIT, CAL and ACQ, and waits for grant before PFDWAIT and while in ACQ (beryl_seq); a grant
// that arrives while it is not asking is ignored and flagged (FLAGS[11], beryl_seq's header).
//
// Clock domains and crossings:
//   clk     everything but what follows
//   up, dn  a 4-bit Gray counter each (beryl_pfdmon), into clk through two-flop synchronisers
//   clk250  beryl_demux12, beryl_prbs7chk, beryl_wordmon's count; reset by
//           beryl_rstsync; the PRBS counts reach clk by a request/acknowledge snapshot (beryl_snapshot),
//           in_sync by a two-flop synchroniser, the counters' clear from clk by a toggle
//           (beryl_pulsesync), beryl_wordmon's Gray count through two-flop synchronisers
//   cmp     asynchronous (term_cal's StrongARM): a two-flop synchroniser (beryl_termcal)
// rst_n (asynchronous, active low) reaches only reset synchronisers (beryl_rstsync), one for each
// domain (clk, clk250, up, dn): each domain's reset asserts at once and is released on its own
// clock's second edge after rst_n rises.
// The clock edge of clk should not fall inside the PFD's reset pulse after each reference edge (the
// fast-slip count of beryl_pfdmon needs it); clk a half period from the reference meets this.
//
// Timing (flow/beryl_logic.sdc; the routed block's worst paths set these choices): the codes at the
// lane's pins are registered here; the acquisition's next code comes from registered terms (beryl_acq's
// header) and the PRBS checker's counts from a pipelined sum (beryl_prbs7chk's header).
module beryl_lanectl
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
    input  logic        start_in,     // a start from outside the lane (beryl_regs), 0 in the single lane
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
    output logic        q80_valid,
    // the reference loop: req, the lane asks for it; grant, it holds it (and it is powered up)
    input  logic        grant,
    output logic        req
);
  // register fields
  logic        start, idle_req, ovr_trim, ovr_code, ovr_icp, prbs_clear;
  logic [4:0]  trim_ovr;
  logic [CENTRE_BITS-1:0] code_ovr;
  logic [1:0]  icp_ovr;
  // blocks
  logic [1:0]  up_step, dn_step;
  logic [4:0]  cal_trim;
  logic        cal_run, cal_done, cal_nobracket;
  logic [CENTRE_BITS-1:0] acq_code;
  logic        acq_run, acq_done, acq_nobracket;
  logic [7:0]  acq_deficit;
  logic        lock_run, lock_preset, lock_lost_pulse;
  logic [7:0]  slow_slips, fast_slips;
  logic        wake_run, wake_ok, wake_lost_unused;
  logic [7:0]  wake_slow_slips, wake_fast_slips;
  logic [3:0]  state;
  logic        ev_pwr, ev_cal, ev_acq, ev_lock, ev_wake, ev_lost;
  logic [15:0] wake_cycles;
  logic [1:0]  icp_table;
  logic        pull_in;                // the sequencer's pull-in gear (beryl_icp)
  logic        rstc_n;                 // clk's domain reset
  // recovered-clock domain
  logic        rst250_n;
  logic        clear250;
  logic        sync250;
  logic [31:0] err250, words250;
  logic [7:0]  resync250;
  logic [71:0] snap;
  logic        prbs_sync;
  logic [79:0] word250;                // the 80-bit words for the checker (beryl_demux12's own copy)
  logic [1:0]  lock_step;              // what lock detect and the wake detector count
  logic        grant_stray;            // a grant that the lane did not ask for (a pulse)

  beryl_rstsync u_rstc (.clk(clk), .rst_n(rst_n), .rst_n_sync(rstc_n));

  beryl_regs u_regs (
      .clk(clk), .rst_n(rstc_n),
      .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .re(reg_re), .rdata(reg_rdata), .start_in(start_in),
      .start(start), .half(half), .idle_req(idle_req), .ovr_trim(ovr_trim), .ovr_code(ovr_code),
      .ovr_icp(ovr_icp), .prbs_clear(prbs_clear), .trim_ovr(trim_ovr), .code_ovr(code_ovr),
      .icp_ovr(icp_ovr),
      .state(state), .locked(locked), .cal_done(cal_done), .acq_done(acq_done), .en(en),
      .prbs_sync(prbs_sync), .rstdiv(rstdiv), .idle(idle), .trim(trim), .code(code), .icp(icp),
      .slow_slips(slow_slips), .fast_slips(fast_slips), .wake_slow_slips(wake_slow_slips),
      .wake_fast_slips(wake_fast_slips), .acq_deficit(acq_deficit),
      .wake_cycles(wake_cycles), .prbs_errors(snap[31:0]), .prbs_words(snap[63:32]),
      .prbs_resyncs(snap[71:64]),
      .ev_pwr_timeout(ev_pwr), .ev_cal_timeout(ev_cal), .ev_acq_timeout(ev_acq),
      .ev_lock_timeout(ev_lock), .ev_wake_timeout(ev_wake), .ev_lock_lost(ev_lost),
      .ev_cal_nobracket(cal_nobracket), .ev_acq_nobracket(acq_nobracket), .ev_grant_stray(grant_stray));

  beryl_pfdmon u_pfdmon (
      .clk(clk), .rst_n(rst_n), .rstc_n(rstc_n), .up(up), .dn(dn), .up_step(up_step), .dn_step(dn_step));

  beryl_termcal u_termcal (
      .clk(clk), .rst_n(rstc_n), .run(cal_run), .cmp(cmp), .trim(cal_trim), .calclk(calclk),
      .done(cal_done), .nobracket(cal_nobracket));

  beryl_acq #(.WIN(ACQ_WIN), .WIN_FINE(ACQ_WIN_FINE)) u_acq (
      .clk(clk), .rst_n(rstc_n), .run(acq_run), .dn_step(dn_step), .code(acq_code),
      .done(acq_done), .nobracket(acq_nobracket), .deficit(acq_deficit));

  beryl_lockdet #(.WIN(LOCK_WIN)) u_lockdet (
      .clk(clk), .rst_n(rstc_n), .enable(lock_run), .preset(lock_preset), .dn_step(lock_step),
      .locked(locked), .lost(lock_lost_pulse), .slow_slips(slow_slips), .fast_slips(fast_slips));

  // the wake path's short confirmation: one good window of WAKE_WIN cycles, at most 1 slip (the
  // limits are in beryl_lockdet's header)
  beryl_lockdet #(.WIN(WAKE_WIN), .TOL(1), .GOOD(1), .BAD(1)) u_wakedet (
      .clk(clk), .rst_n(rstc_n), .enable(wake_run), .preset(1'b0), .dn_step(lock_step),
      .locked(wake_ok), .lost(wake_lost_unused), .slow_slips(wake_slow_slips),
      .fast_slips(wake_fast_slips));

  beryl_seq #(
      .PWRUP_CYCLES(PWRUP_CYCLES), .PWR_TIMEOUT(PWR_TIMEOUT), .CAL_TIMEOUT(CAL_TIMEOUT),
      .ACQ_TIMEOUT(ACQ_TIMEOUT), .LOCK_TIMEOUT(LOCK_TIMEOUT), .WAKE_SETTLE(WAKE_SETTLE),
      .WAKE_PULL(WAKE_PULL), .WAKE_TIMEOUT(WAKE_TIMEOUT)
  ) u_seq (
      .clk(clk), .rst_n(rstc_n), .start(start), .idle_req(idle_req), .grant(grant), .req(req),
      .grant_stray(grant_stray), .skip_cal(ovr_trim),
      .skip_acq(ovr_code), .up_step(up_step), .dn_step(dn_step), .cal_done(cal_done),
      .acq_done(acq_done), .locked(locked), .lost(lock_lost_pulse), .wake_ok(wake_ok), .state(state),
      .cal_run(cal_run), .acq_run(acq_run), .lock_run(lock_run), .lock_preset(lock_preset),
      .wake_run(wake_run), .en(en), .pull_in(pull_in), .rstdiv(rstdiv),
      .idle(idle), .pwr_timeout(ev_pwr), .cal_timeout(ev_cal), .acq_timeout(ev_acq),
      .lock_timeout(ev_lock), .wake_timeout(ev_wake), .lock_lost(ev_lost),
      .wake_cycles(wake_cycles));

  // the pump code: the mode's table code, or the largest while the loop pulls in (LOCK, WAKELOCK)
  beryl_icp u_icp (.centre(code), .half(half), .pull_in(pull_in), .icp(icp_table));

  // the codes at the lane's pins, registered: an override, else the trained value
  always_ff @(posedge clk or negedge rstc_n) begin
    if (!rstc_n) begin
      trim <= 5'd0;
      code <= '0;
      icp  <= 2'd0;
    end else begin
      trim <= ovr_trim ? trim_ovr : cal_trim;
      code <= ovr_code ? code_ovr : acq_code;
      icp  <= ovr_icp ? icp_ovr : icp_table;
    end
  end

  // ---- recovered-clock domain
  beryl_rstsync u_rst250 (.clk(clk250), .rst_n(rst_n), .rst_n_sync(rst250_n));

  beryl_demux12 u_demux12 (
      .clk250(clk250), .rst_n(rst250_n), .q(q), .q80(q80), .q80_valid(q80_valid), .word(word250));

  beryl_pulsesync u_clear (
      .src_clk(clk), .src_rst_n(rstc_n), .src_pulse(prbs_clear),
      .dst_clk(clk250), .dst_rst_n(rst250_n), .dst_pulse(clear250));

  beryl_prbs7chk u_prbs (
      .clk250(clk250), .rst_n(rst250_n), .word(word250), .valid(q80_valid), .clear(clear250),
      .in_sync(sync250), .errors(err250), .words(words250), .resyncs(resync250));

  beryl_snapshot #(.W(72)) u_snap (
      .src_clk(clk250), .src_rst_n(rst250_n), .src_value({resync250, words250, err250}),
      .dst_clk(clk), .dst_rst_n(rstc_n), .q(snap));

  beryl_sync2 #(.W(1)) u_sync_prbs (.clk(clk), .rst_n(rstc_n), .d(sync250), .q(prbs_sync));

  // ---- what lock detect and the wake detector count: the lane's own word clock at 125 MHz
  beryl_wordmon u_wordmon (
      .clk(clk), .rstc_n(rstc_n), .clk250(clk250), .rst250_n(rst250_n), .half(half), .step(lock_step));
endmodule
