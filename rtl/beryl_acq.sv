// beryl_acq: frequency acquisition. Sets the VCO's centring code so that the VCO, divided by 40,
// runs nearest the 125 MHz reference (5 GHz), with the charge pump off (the sequencer holds en low).
//
// Measure: at a trial code, after SETTLE_STEP cycles (SETTLE_START at the first trial, so that the
// coarse low-pass node relaxes to vref with the pump off), count the dn edges over a window of clk
// cycles (beryl_pfdmon). The deficit D = window - count is the number of cycles that fdiv lost
// against the reference: D >= 2 means the VCO is slow (below 5 GHz by D / window, to a count); D <= 1
// means it is fast, or within 2 / window of 5 GHz (a faster fdiv gives no deficit: the PFD never
// counts more cycles than the reference has). SETTLE_STEP (512 cycles, 4.1 us) is about eight time
// constants of the VCO's filtered icentre pin (0.4 to 0.55 us), so a code change has settled to
// well under a count before each window.
//
// Search: successive approximation over the CENTRE_BITS bits on the sign of the frequency error,
// most significant bit first, each trial a window of WIN cycles (one count is 5 GHz / WIN, 2.44 MHz
// at 2048): a trial bit is kept while the VCO is slow (a higher code gives a higher frequency). The
// result k is the highest code that is slow, and k + 1 (tried in the search) is not.
//
// The nearest code: the search's windows leave f(k) 2.4 to 7.3 MHz plus a step below 5 GHz, against
// the DAC's steps of 4 to 8 MHz, so the last choice is made on longer windows of WIN_FINE cycles
// (8192: 0.61 MHz a count). The deficit is measured again at k (D_k) and at k - n (n = FINE_SPAN,
// 4, or k when k < FINE_SPAN), both slow, so s = D(k - n) - D_k is n steps; the crossing of 5 GHz
// is then j = D_k n / s steps above k, and the code is k + round(j) (j rounded by comparing 2 n D_k
// with s, 3 s and 5 s: 0 to 3 steps up, the top code at most). The fast side can't be measured,
// so the step is taken from below. With s over four steps (each deficit to +-1 count) the rounding's
// error is about 1.3 counts of WIN_FINE (0.8 MHz), so the VCO is left at most half a step plus that
// from 5 GHz: 4.7 MHz at the largest step (7.9 MHz, at fast). At k = 0 (no step below), code 0 is
// kept; at k below FINE_SPAN the step is taken over k codes only, and the rounding may miss the
// nearest code by one (tests/test_rtl_acq.py: k = 1 with 3.7 MHz steps took a code 2.96 MHz above
// 5 GHz for one 0.74 MHz below; the corners' codes are near 140 to 460).
//
// Time: SETTLE_START + CENTRE_BITS (WIN + SETTLE_STEP) + 2 (WIN_FINE + SETTLE_STEP), about 41,000
// cycles (0.33 ms) for nine bits.
//
// Timing: the next code is the end of a path from the window's count, and at 125 MHz it was the
// routed block's longest (24 levels of logic: the count's deficit, D(k - n) - D_k, 3 s and 5 s, the
// three compares, k + j and the clamp, in the one DECIDE cycle). The same arithmetic is laid out so that
// DECIDE starts from registers with no adder behind them, and the windows, the codes and the cycle on
// which each code changes are as they were:
//   - the deficit is counted down during the window (rem, from the window's length, by each cycle's dn
//     edges, floored at 0: max(window - count, 0) as before), and with it 3 rem and 5 rem, so that
//     D = min(rem, 255), 3 D and 5 D are registers or constants at DECIDE;
//   - with s = D - D_k > 0, 2 n D_k > m s is 2 n D_k + m D_k > m D (m = 1, 3, 5), whose left sides
//     (t1, t3, t5) are registered from D_k and n, which are set a whole settling time and window before
//     they are read;
//   - k + j, clamped to the top code, is registered for j = 0 to 3 from k (result), which is set in the
//     search's last DECIDE, two windows before the last choice reads it.
// DECIDE is then one compare of registers and a choice among registered codes.
//
// No crossing: if the top code is still slow, or code 0 (measured when every trial is fast) is
// already fast, 5 GHz is out of the VCO's range. The attempt is flagged (nobracket, a pulse) and
// started again; the sequencer's time-out ends the retries. done stays high with the code once
// found, until run falls; the code output holds its last value when run is low.
module beryl_acq
  import beryl_pkg::*;
#(
    parameter int WIN          = 2048,
    parameter int WIN_FINE     = 8192,
    parameter int SETTLE_START = 1024,
    parameter int SETTLE_STEP  = 512,
    parameter int FINE_SPAN    = 4
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   run,       // level: search while high, idle when low
    input  logic [1:0]             dn_step,   // dn edges in this cycle, from beryl_pfdmon
    output logic [CENTRE_BITS-1:0] code,      // centring code (the trial while searching)
    output logic                   done,
    output logic                   nobracket, // pulse: an attempt found no crossing (out of range)
    output logic [7:0]             deficit    // last deficit measured, saturated (diagnostics)
);
  // counter widths: WIN, WIN_FINE, SETTLE_START and SETTLE_STEP must be below 2^15; FINE_SPAN 1 to 4
  // (the last choice's 2 n D_k is shifts for n up to 4)
  localparam int CW = 16;
  localparam int TW = 16;
  localparam int AW = 12;              // the last choice's sums: 8 D and 5 s of 8-bit deficits
  localparam int BW = $clog2(CENTRE_BITS);

  typedef enum logic [2:0] {
    S_IDLE,
    S_SETTLE,
    S_MEASURE,
    S_DECIDE,
    S_DONE
  } state_t;

  typedef enum logic [1:0] {
    P_SEARCH,   // the trials of the successive approximation
    P_ZERO,     // code 0, when every trial was fast
    P_FINE,     // code k, a long window
    P_BELOW     // code k - n, a long window, for the step
  } phase_t;

  state_t                 state;
  phase_t                 phase;
  logic [TW-1:0]          timer;
  logic [CW-1:0]          rem;         // the window's deficit so far: its length less its dn edges, floored at 0
  logic [CW-1:0]          rem3, rem5;  // 3 rem and 5 rem, counted alongside (at most 5 WIN_FINE, below 2^16)
  logic [BW-1:0]          bitpos;      // the bit on trial (CENTRE_BITS - 1 down to 0)
  logic [CENTRE_BITS-1:0] result;      // highest code found slow so far (k once the search ends)
  logic [CENTRE_BITS-1:0] span;        // n: FINE_SPAN, or k when k < FINE_SPAN
  logic                   any_slow;
  logic [7:0]             d_k;         // the long window's deficit at k, saturated at 255
  logic [7:0]             d_sat;       // the window's deficit, saturated at 255 (the last choice's deficits: a
                                       // normal search leaves about 5 to 40 counts of the long window there)
  logic [AW-1:0]          d3, d5;      // 3 d_sat and 5 d_sat
  logic                   slow;
  logic                   fine;        // the window in progress is a long one
  logic                   rem_big;     // rem above 255: d_sat saturated
  logic [AW-1:0]          lhs;         // 2 n D_k
  logic [AW-1:0]          t1, t3, t5;  // 2 n D_k + m D_k, m = 1, 3, 5 (registered)
  logic [1:0]             j;
  logic [CENTRE_BITS-1:0] up_code [4]; // k + j clamped to the top code, j = 0 to 3 (registered)
  logic [CW-1:0]          rem_first, rem_step; // the window's length; this cycle's dn edges, floored
  logic                   rem_floor;

  assign fine = (phase == P_FINE) || (phase == P_BELOW);

  always_comb begin
    // the deficit so far, floored at zero: a window may hold one edge more than itself when fdiv is fast
    rem_first = fine ? CW'(WIN_FINE) : CW'(WIN);
    rem_floor = rem <= CW'(dn_step);
    rem_step  = CW'(dn_step);
    slow    = rem >= CW'(2);
    rem_big = rem > CW'(255);
    d_sat   = rem_big ? 8'd255 : rem[7:0];
    d3      = rem_big ? AW'(3 * 255) : rem3[AW-1:0];
    d5      = rem_big ? AW'(5 * 255) : rem5[AW-1:0];
    // the last choice (phase P_BELOW, d_sat = D(k - n)): j = round(n D_k / s), 0 to 3, s = d_sat - d_k;
    // for s > 0, 2 n D_k > m s is t_m > m d_sat
    if (d_sat <= d_k)  j = 2'd0;       // no step seen (s = 0): keep k
    else if (t5 > d5)  j = 2'd3;
    else if (t3 > d3)  j = 2'd2;
    else if (t1 > AW'(d_sat)) j = 2'd1;
    else               j = 2'd0;
    // 2 n D_k by shifts and one add (n is 1 to 4), no multiplier
    case (span[2:0])
      3'd1:    lhs = AW'(d_k) << 1;
      3'd2:    lhs = AW'(d_k) << 2;
      3'd3:    lhs = (AW'(d_k) << 1) + (AW'(d_k) << 2);
      default: lhs = AW'(d_k) << 3;
    endcase
  end

  // the last choice's terms, from registers that are set long before they are read (above)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      t1 <= '0;
      t3 <= '0;
      t5 <= '0;
      for (int m = 0; m < 4; m++) up_code[m] <= '0;
    end else begin
      t1 <= lhs + AW'(d_k);
      t3 <= lhs + AW'(d_k) + (AW'(d_k) << 1);
      t5 <= lhs + AW'(d_k) + (AW'(d_k) << 2);
      for (int m = 0; m < 4; m++)
        up_code[m] <= ({1'b0, result} + (CENTRE_BITS + 1)'(m) > (CENTRE_BITS + 1)'(CENTRE_MAX))
                      ? CENTRE_BITS'(CENTRE_MAX) : result + CENTRE_BITS'(m);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      phase     <= P_SEARCH;
      timer     <= '0;
      rem       <= '0;
      rem3      <= '0;
      rem5      <= '0;
      bitpos    <= BW'(CENTRE_BITS - 1);
      result    <= '0;
      span      <= CENTRE_BITS'(1);
      any_slow  <= 1'b0;
      d_k       <= '0;
      code      <= '0;
      done      <= 1'b0;
      nobracket <= 1'b0;
      deficit   <= 8'd0;
    end else begin
      nobracket <= 1'b0;
      if (!run) begin
        state <= S_IDLE;
        done  <= 1'b0;
      end else begin
        case (state)
          S_IDLE: begin
            phase    <= P_SEARCH;
            bitpos   <= BW'(CENTRE_BITS - 1);
            result   <= '0;
            any_slow <= 1'b0;
            code     <= CENTRE_BITS'(1) << (CENTRE_BITS - 1);
            timer    <= TW'(SETTLE_START);
            state    <= S_SETTLE;
          end
          S_SETTLE: begin
            if (timer == '0) begin
              rem   <= rem_first;
              rem3  <= 3 * rem_first;
              rem5  <= 5 * rem_first;
              timer <= fine ? TW'(WIN_FINE - 1) : TW'(WIN - 1);
              state <= S_MEASURE;
            end else begin
              timer <= timer - 1'b1;
            end
          end
          S_MEASURE: begin
            rem  <= rem_floor ? '0 : rem - rem_step;
            rem3 <= rem_floor ? '0 : rem3 - 3 * rem_step;
            rem5 <= rem_floor ? '0 : rem5 - 5 * rem_step;
            if (timer == '0) state <= S_DECIDE;
            else timer <= timer - 1'b1;
          end
          S_DECIDE: begin
            deficit <= d_sat;
            timer   <= TW'(SETTLE_STEP);
            state   <= S_SETTLE;
            case (phase)
              P_SEARCH: begin
                if (slow) begin
                  result   <= code;
                  any_slow <= 1'b1;
                end
                if (bitpos != '0) begin
                  bitpos <= bitpos - 1'b1;
                  code   <= (slow ? code : result) | (CENTRE_BITS'(1) << (bitpos - 1'b1));
                end else if (!(slow || any_slow)) begin
                  // every trial fast: try code 0
                  phase <= P_ZERO;
                  code  <= '0;
                end else if (slow && code == CENTRE_BITS'(CENTRE_MAX)) begin
                  // the top code is slow: no crossing
                  nobracket <= 1'b1;
                  state     <= S_IDLE;
                end else begin
                  // k >= 1 here (every search trial is at least 1): a long window at k
                  phase  <= P_FINE;
                  result <= slow ? code : result;
                  code   <= slow ? code : result;
                end
              end
              P_ZERO: begin
                if (slow) begin
                  code  <= '0;
                  state <= S_DONE;
                end else begin
                  nobracket <= 1'b1;
                  state     <= S_IDLE;
                end
              end
              P_FINE: begin
                // D_k, then a long window n codes below k
                d_k   <= d_sat;
                phase <= P_BELOW;
                if (result >= CENTRE_BITS'(FINE_SPAN)) begin
                  span <= CENTRE_BITS'(FINE_SPAN);
                  code <= result - CENTRE_BITS'(FINE_SPAN);
                end else begin
                  span <= result;          // 1 to FINE_SPAN - 1: down to code 0
                  code <= '0;
                end
              end
              default: begin  // P_BELOW: k + round(n D_k / s), at most the top code
                code  <= up_code[j];
                state <= S_DONE;
              end
            endcase
          end
          default: begin  // S_DONE
            done <= 1'b1;
          end
        endcase
      end
    end
  end
endmodule
