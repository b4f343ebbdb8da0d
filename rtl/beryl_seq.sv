// beryl_seq: the bring-up sequencer, and idle and wake.
//
//   OFF      after reset: dividers held (rstdiv), pump off (en low); waits for start
//   PWRUP    PWRUP_CYCLES with the dividers held, for the bias and the VCO to start
//   PFDWAIT  dividers released; waits until both PFD outputs have shown ALIVE_EDGES edges (div40
//            runs); time-out PWR_TIMEOUT: flag pwr_timeout, FAIL
//   CAL      termination calibration (skipped with the trim override); time-out CAL_TIMEOUT:
//            flag cal_timeout, FAIL (a calibration that can't succeed retries until then)
//   ACQ      frequency acquisition, pump off (skipped with the centring-code override); time-out
//            ACQ_TIMEOUT: flag acq_timeout, FAIL
//   LOCK     handover: en high, the phase detector drives the loop; waits for lock detect;
//            time-out LOCK_TIMEOUT: flag lock_timeout, FAIL. pull_in high (the pump's pull-in
//            gear, beryl_icp: its largest code while the loop pulls in what acquisition left)
//   DATA     locked. Lock lost: flag lock_lost, count it, back to ACQ (the trim code is kept).
//            idle requested: IDLE
//   IDLE     pump off, the lane's idle control high, dividers held; every code is kept
//   WAKE     idle released with the dividers still held, WAKE_SETTLE cycles for the VCO to start
//   WAKELOCK dividers released, en high: no calibration or acquisition (idle kept every code), and
//            not the lock detector's two 2048-cycle windows: WAKE_PULL cycles for the loop to pull
//            the phase in, then the wake detector's short windows (wake_run; beryl_logic's second
//            beryl_lockdet, 128 cycles, at most 1 slip). The first good window: DATA, with lock
//            detect preset to locked (lock_preset), so that its normal windows take over there.
//            No good window in WAKE_TIMEOUT cycles: flag wake_timeout, and fall back to ACQ (as
//            after a lost lock: the trim code is kept). Counts the cycles from the end of idle
//            to DATA (wake_cycles). pull_in high, as in LOCK: in idle the coarse node relaxes
//            toward vref, so the loop has acquisition's residual to pull in again
//   FAIL     pump off; codes kept; waits for start
// start (a pulse) begins again from PWRUP in any state. Each wait's timer is a count of clk cycles.
//
// Wake time: WAKE_SETTLE + WAKE_PULL + one wake window of 128 = 224 cycles from the end of idle to
// DATA (1.79 us at 125 MHz) when the first window is good, as the logic bench reads WAKECYCLES at
// every corner. The loop has WAKE_PULL + 128 cycles (1.28 us) to settle before data are declared,
// against the link model's re-settling to within 0.05 UI in 0.1 to 1.2 us (beryl/model/wake.py).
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

  // the next state, and whether the present one timed out
  always_comb begin
    next = state;
    case (state)
      S_OFF:      next = S_OFF;
      S_PWRUP:    if (timer == 16'(PWRUP_CYCLES - 1)) next = S_PFDWAIT;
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
    end else begin
      state <= next;
      timer <= (next != state || start) ? 16'd0 : (timer == 16'hFFFF ? timer : timer + 1'b1);

      // the flags: the state that timed out, on the cycle it leaves for FAIL
      pwr_timeout  <= !start && state == S_PFDWAIT  && next == S_FAIL;
      cal_timeout  <= !start && state == S_CAL      && next == S_FAIL;
      acq_timeout  <= !start && state == S_ACQ      && next == S_FAIL;
      lock_timeout <= !start && state == S_LOCK     && next == S_FAIL;
      wake_timeout <= !start && state == S_WAKELOCK && next == S_ACQ;
      lock_lost    <= !start && state == S_DATA     && lost;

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
      acq_run  <= next == S_ACQ && !skip_acq;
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
