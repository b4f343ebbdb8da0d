// beryl_acq: frequency acquisition. Sets the VCO's centring code so that the VCO, divided by 40,
// runs nearest the 125 MHz reference (5 GHz), with the charge pump off (the sequencer holds en low).
//
// Measure: at a trial code, after SETTLE_STEP cycles (SETTLE_START at the first trial, so that the
// coarse low-pass node relaxes to vref with the pump off), count the dn edges over WIN cycles of clk
// (beryl_pfdmon). The deficit D = WIN - count is the number of cycles that fdiv lost against the
// reference: D >= 2 means the VCO is slow (below 5 GHz by D / WIN, to a count); D <= 1 means it is
// fast, or within 2 / WIN of 5 GHz (a faster fdiv gives no deficit: the PFD never counts more
// cycles than the reference has).
//
// Search: successive approximation on the sign of the frequency error, most significant bit first:
// a trial bit is kept while the VCO is slow (a higher code gives a higher frequency). The result k
// is the highest code that is slow, and k + 1 (tried in the search) is fast. Then the nearer of
// the two: the deficit at k - 1 is measured as well, so the step of one code is
// s = D(k-1) - D(k), and k + 1 is taken when D(k) > s / 2 (the fast side can't be measured, so it
// is taken as s - D(k)). At k = 0 (no step below), code 0 is kept.
//
// No crossing: if code 63 is still slow, or code 0 (measured when every trial is fast) is already
// fast, 5 GHz is out of the VCO's range. The attempt is flagged (nobracket, a pulse) and started
// again; the sequencer's time-out ends the retries. done stays high with the code once found, until
// run falls; the code output holds its last value when run is low.
module beryl_acq #(
    parameter int WIN          = 2048,
    parameter int SETTLE_START = 1024,
    parameter int SETTLE_STEP  = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,       // level: search while high, idle when low
    input  logic [1:0] dn_step,   // dn edges in this cycle, from beryl_pfdmon
    output logic [5:0] code,      // centring code (the trial while searching)
    output logic       done,
    output logic       nobracket, // pulse: an attempt found no crossing (out of range)
    output logic [7:0] deficit    // last deficit measured, saturated (diagnostics)
);
  // counter widths: WIN, SETTLE_START and SETTLE_STEP must be below 2^15
  localparam int CW = 16;
  localparam int TW = 16;

  typedef enum logic [2:0] {
    S_IDLE,
    S_SETTLE,
    S_MEASURE,
    S_DECIDE,
    S_DONE
  } state_t;

  typedef enum logic [1:0] {
    P_SEARCH,   // the six trials of the successive approximation
    P_ZERO,     // code 0, when every trial was fast
    P_BELOW     // code k - 1, for the step
  } phase_t;

  state_t        state;
  phase_t        phase;
  logic [TW-1:0] timer;
  logic [CW-1:0] count;
  logic [2:0]    bitpos;      // the bit on trial (5 down to 0)
  logic [5:0]    result;      // highest code found slow so far
  logic          any_slow;
  logic [CW-1:0] d_k;         // deficit at result
  logic [CW-1:0] d_meas;      // deficit of the window just ended
  logic          slow;

  always_comb begin
    // WIN - count, floored at zero: a window may hold one edge more than WIN when fdiv is fast
    d_meas = (count >= CW'(WIN)) ? '0 : CW'(WIN) - count;
    slow   = d_meas >= CW'(2);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      phase     <= P_SEARCH;
      timer     <= '0;
      count     <= '0;
      bitpos    <= 3'd5;
      result    <= 6'd0;
      any_slow  <= 1'b0;
      d_k       <= '0;
      code      <= 6'd0;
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
            bitpos   <= 3'd5;
            result   <= 6'd0;
            any_slow <= 1'b0;
            code     <= 6'd32;
            timer    <= TW'(SETTLE_START);
            state    <= S_SETTLE;
          end
          S_SETTLE: begin
            if (timer == '0) begin
              count <= '0;
              timer <= TW'(WIN - 1);
              state <= S_MEASURE;
            end else begin
              timer <= timer - 1'b1;
            end
          end
          S_MEASURE: begin
            count <= count + CW'(dn_step);
            if (timer == '0) state <= S_DECIDE;
            else timer <= timer - 1'b1;
          end
          S_DECIDE: begin
            deficit <= (d_meas > CW'(255)) ? 8'd255 : d_meas[7:0];
            timer   <= TW'(SETTLE_STEP);
            state   <= S_SETTLE;
            case (phase)
              P_SEARCH: begin
                if (slow) begin
                  result   <= code;
                  any_slow <= 1'b1;
                  d_k      <= d_meas;
                end
                if (bitpos != 3'd0) begin
                  bitpos <= bitpos - 1'b1;
                  code   <= (slow ? code : result) | (6'd1 << (bitpos - 1'b1));
                end else if (!(slow || any_slow)) begin
                  // every trial fast: try code 0
                  phase <= P_ZERO;
                  code  <= 6'd0;
                end else if (slow && code == 6'd63) begin
                  // the top code is slow: no crossing
                  nobracket <= 1'b1;
                  state     <= S_IDLE;
                end else begin
                  // k >= 1 here (every search trial is at least 1): measure k - 1
                  phase <= P_BELOW;
                  code  <= (slow ? code : result) - 6'd1;
                end
              end
              P_ZERO: begin
                if (slow) begin
                  code  <= 6'd0;
                  state <= S_DONE;
                end else begin
                  nobracket <= 1'b1;
                  state     <= S_IDLE;
                end
              end
              default: begin  // P_BELOW: the deficit one code below k gives the step
                // k + 1 if D(k) > (D(k-1) - D(k)) / 2, i.e. 3 D(k) > D(k-1)
                if ((d_k + d_k + d_k) > d_meas) code <= result + 6'd1;
                else code <= result;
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
