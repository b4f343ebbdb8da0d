// beryl_seq: the bring-up sequencer, and idle and wake, of one lane (beryl_lanectl): the single lane's, whose
// reference loop is its own (beryl_logic: grant from the loop's power controller, beryl_refpwr), and each
// lane's of the two-lane slice, whose loop is shared (beryl_logic2: grant from its arbiter, gated by the
// shared loop's power controller). One file for both, so that a change to the
// sequence is made once.
//
//   OFF      after reset: dividers held (rstdiv), pump off (en low); waits for start
//   PWRUP    PWRUP_CYCLES with the dividers held, for the bias and the VCO to start; at its last count it
//            asks for the reference loop (req) and waits there until it is granted (powered up)
//   PFDWAIT  dividers released; waits until both PFD outputs have shown ALIVE_EDGES edges (div40
//            runs); time-out PWR_TIMEOUT: flag pwr_timeout, FAIL
//   CAL      termination calibration (skipped with the trim override); time-out CAL_TIMEOUT:
//            flag cal_timeout, FAIL (a calibration that can't succeed retries until then)
//   ACQ      frequency acquisition, pump off (skipped with the centring-code override); time-out
//            ACQ_TIMEOUT: flag acq_timeout, FAIL
//   LOCK     handover: en high, the phase detector drives the loop, the reference loop no longer asked
//            for (off); waits for lock detect (on the lane's own word clock);
//            time-out LOCK_TIMEOUT: flag lock_timeout, FAIL. pull_in high (the pump's pull-in
//            gear, beryl_icp: its largest code while the loop pulls in what acquisition left)
//   DATA     locked. Lock lost: flag lock_lost, count it, back to ACQ (the trim code is kept).
//            idle requested: IDLE
//   IDLE     pump off, the lane's idle control high, dividers held; every code is kept
//   WAKE     idle released with the dividers still held, WAKE_SETTLE cycles for the VCO to start
//   WAKELOCK dividers released, en high: no calibration or acquisition (idle kept every code), and
//            not the lock detector's two 2048-cycle windows: WAKE_PULL cycles for the loop to pull
//            the phase in, then the wake detector's short windows (wake_run; beryl_logic's second
//            beryl_lockdet, 128 cycles, at most 1 slip; both count the lane's word clock). The first good window: DATA, with lock
//            detect preset to locked (lock_preset), so that its normal windows take over there.
//            No good window in WAKE_TIMEOUT cycles: flag wake_timeout, and fall back to ACQ (as
//            after a lost lock: the trim code is kept). Counts the cycles from the end of idle
//            to DATA (wake_cycles). pull_in high, as in LOCK: in idle the coarse node relaxes
//            toward vref, so the loop has acquisition's residual to pull in again
//   FAIL     pump off; codes kept; waits for start
// start (a pulse) begins again from PWRUP in any state. Each wait's timer is a count of clk cycles.
//
// The reference loop (its div40 and PFD): req asks for it from the end of PWRUP's wait through PFDWAIT, CAL
// and ACQ (ACQ without the code override), and grant says this lane holds it. In the single lane grant is
// the loop's power controller's ready (beryl_refpwr: the loop is powered down whenever req is low and
// powered up when it rises); in the two-lane slice it is the arbiter's grant gated by that ready
// (beryl_logic2). PWRUP goes on to PFDWAIT only under grant (its timer held at its last count and its
// dividers held until then), and ACQ searches only under grant: while it waits, acquisition is not run and
// ACQ's timer stays at 0, so its time-out counts from the grant. A lane in LOCK, DATA, IDLE, WAKE, WAKELOCK,
// FAIL or OFF asks for nothing: its lock detect and wake detector count its own word clock (beryl_wordmon),
// so the loop is off there. A re-acquisition (a lost lock, a wake that falls back to ACQ) asks again and
// waits in ACQ until the loop is up.
// A grant that the lane did not ask for is ignored: grant is read only in PWRUP's last count and in ACQ,
// where req is high, and on the edge into ACQ, where req rises (acquisition's enable is registered from
// the next state, as every output here is); in any other cycle a grant changes nothing. Its arrival (a
// rising edge of grant while req is low, and was low the cycle before too) gives a pulse on grant_stray,
// which the lane's registers keep as a sticky flag (beryl_regs FLAGS[11]). A grant that rises on the edge
// where req falls (a start on the very edge that the loop became ready, or that the arbiter granted) was
// asked for in the cycle before, and is no arrival; nor is grant falling on the cycle after req falls (the
// power controller and the arbiter drop it then). grant_q and req_q reset to 0 and 0.
//
module beryl_seq #(
    parameter int PWRUP_CYCLES = 512,
    parameter int ALIVE_EDGES  = 16,
    parameter int PWR_TIMEOUT  = 2048,
    parameter int CAL_TIMEOUT  = 2048,
    parameter int ACQ_TIMEOUT  = 65000,
    parameter int LOCK_TIMEOUT = 16384,
    parameter int WAKE_SETTLE  = 64,
    parameter int WAKE_PULL    = 32,
    parameter int WAKE_TIMEOUT = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        idle_req,
    input  logic        grant,         // the reference loop is this lane's
    output logic        req,           // this lane asks for the reference loop
    output logic        grant_stray,   // pulse: a grant arrived while the lane was not asking
    input  logic        skip_cal,
    input  logic        skip_acq,
    input  logic [1:0]  up_step,
    input  logic [1:0]  dn_step,
    input  logic        cal_done,
    input  logic        acq_done,
    input  logic        locked,
    input  logic        lost,
    input  logic        wake_ok,       // the wake detector's good window
    output logic [3:0]  state,
    output logic        cal_run,
    output logic        acq_run,
    output logic        lock_run,
    output logic        lock_preset,   // pulse: lock detect starts as locked (wake path)
    output logic        wake_run,      // the wake detector's enable
    output logic        en,
    output logic        pull_in,       // the pump's pull-in gear (LOCK, WAKELOCK; beryl_icp)
    output logic        rstdiv,
    output logic        idle,
    output logic        pwr_timeout,   // pulses
    output logic        cal_timeout,
    output logic        acq_timeout,
    output logic        lock_timeout,
    output logic        wake_timeout,
    output logic        lock_lost,
    output logic [15:0] wake_cycles
);
  localparam logic [3:0] S_OFF      = 4'd0;
  localparam logic [3:0] S_PWRUP    = 4'd1;
  localparam logic [3:0] S_PFDWAIT  = 4'd2;
  localparam logic [3:0] S_CAL      = 4'd3;
  localparam logic [3:0] S_ACQ      = 4'd4;
  localparam logic [3:0] S_LOCK     = 4'd5;
  localparam logic [3:0] S_DATA     = 4'd6;
  localparam logic [3:0] S_IDLE     = 4'd7;
  localparam logic [3:0] S_WAKE     = 4'd8;
  localparam logic [3:0] S_WAKELOCK = 4'd9;
  localparam logic [3:0] S_FAIL     = 4'd10;

  logic [15:0] timer;       // cycles in the present state (every limit is below 2^16)
  logic [7:0]  up_edges;
  logic [7:0]  dn_edges;
  logic [15:0] wake_count;
  logic [3:0]  next;
  logic        grant_q;     // grant one cycle before
  logic        req_q;       // req one cycle before

  assign req = (state == S_PWRUP && timer == 16'(PWRUP_CYCLES - 1)) || state == S_PFDWAIT || state == S_CAL
               || (state == S_ACQ && !skip_acq);

  // the next state, and whether the present one timed out
  always_comb begin
    next = state;
    case (state)
      S_OFF:      next = S_OFF;
      S_PWRUP:    if (timer == 16'(PWRUP_CYCLES - 1) && grant) next = S_PFDWAIT;
      S_PFDWAIT:  if (up_edges >= 8'(ALIVE_EDGES) && dn_edges >= 8'(ALIVE_EDGES)) next = S_CAL;
                  else if (timer == 16'(PWR_TIMEOUT - 1)) next = S_FAIL;
      S_CAL:      if (skip_cal || cal_done) next = S_ACQ;
                  else if (timer == 16'(CAL_TIMEOUT - 1)) next = S_FAIL;
      S_ACQ:      if (skip_acq || acq_done) next = S_LOCK;
                  else if (timer == 16'(ACQ_TIMEOUT - 1)) next = S_FAIL;
      S_LOCK:     if (locked) next = S_DATA;
                  else if (timer == 16'(LOCK_TIMEOUT - 1)) next = S_FAIL;
      S_DATA:     if (lost) next = S_ACQ;
                  else if (idle_req) next = S_IDLE;
      S_IDLE:     if (!idle_req) next = S_WAKE;
      S_WAKE:     if (timer == 16'(WAKE_SETTLE - 1)) next = S_WAKELOCK;
      S_WAKELOCK: if (wake_ok) next = S_DATA;
                  else if (timer == 16'(WAKE_TIMEOUT - 1)) next = S_ACQ;
      default:    next = S_FAIL;
    endcase
    if (start) next = S_PWRUP;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_OFF;
      timer        <= 16'd0;
      up_edges     <= 8'd0;
      dn_edges     <= 8'd0;
      cal_run      <= 1'b0;
      acq_run      <= 1'b0;
      lock_run     <= 1'b0;
      lock_preset  <= 1'b0;
      wake_run     <= 1'b0;
      en           <= 1'b0;
      pull_in      <= 1'b0;
      rstdiv       <= 1'b1;
      idle         <= 1'b0;
      pwr_timeout  <= 1'b0;
      cal_timeout  <= 1'b0;
      acq_timeout  <= 1'b0;
      lock_timeout <= 1'b0;
      wake_timeout <= 1'b0;
      lock_lost    <= 1'b0;
      wake_count   <= 16'd0;
      wake_cycles  <= 16'd0;
      grant_q      <= 1'b0;
      req_q        <= 1'b0;
      grant_stray  <= 1'b0;
    end else begin
      state <= next;
      // the waits for the shared loop (grant low): ACQ's timer at 0, PWRUP's held at its last count
      timer <= (next != state || start || (state == S_ACQ && !skip_acq && !grant)) ? 16'd0 :
               ((timer == 16'hFFFF || (state == S_PWRUP && timer == 16'(PWRUP_CYCLES - 1) && !grant))
                ? timer : timer + 1'b1);

      // the flags: the state that timed out, on the cycle it leaves for FAIL
      pwr_timeout  <= !start && state == S_PFDWAIT  && next == S_FAIL;
      cal_timeout  <= !start && state == S_CAL      && next == S_FAIL;
      acq_timeout  <= !start && state == S_ACQ      && next == S_FAIL;
      lock_timeout <= !start && state == S_LOCK     && next == S_FAIL;
      wake_timeout <= !start && state == S_WAKELOCK && next == S_ACQ;
      lock_lost    <= !start && state == S_DATA     && lost;
      grant_q      <= grant;
      req_q        <= req;
      grant_stray  <= grant && !grant_q && !req && !req_q;

      // PFD edges while the dividers are released, before calibration
      if (next == S_PFDWAIT && state == S_PFDWAIT) begin
        if (up_edges != 8'hFF) up_edges <= up_edges + 8'(up_step);
        if (dn_edges != 8'hFF) dn_edges <= dn_edges + 8'(dn_step);
      end else begin
        up_edges <= 8'd0;
        dn_edges <= 8'd0;
      end

      // wake time: from the end of idle to data
      if (next == S_WAKE && state == S_IDLE) wake_count <= 16'd0;
      else if (wake_count != 16'hFFFF) wake_count <= wake_count + 1'b1;
      if (state == S_WAKELOCK && next == S_DATA) wake_cycles <= wake_count;

      // outputs, registered from the next state
      cal_run  <= next == S_CAL && !skip_cal;
      acq_run  <= next == S_ACQ && !skip_acq && grant;
      lock_run <= next == S_LOCK || next == S_DATA;
      lock_preset <= !start && state == S_WAKELOCK && next == S_DATA;
      wake_run <= state == S_WAKELOCK && next == S_WAKELOCK && timer >= 16'(WAKE_PULL - 1);
      en       <= next == S_LOCK || next == S_DATA || next == S_WAKELOCK;
      pull_in  <= next == S_LOCK || next == S_WAKELOCK;
      rstdiv   <= next == S_OFF || next == S_PWRUP || next == S_IDLE || next == S_WAKE;
      idle     <= next == S_IDLE;
    end
  end
endmodule
