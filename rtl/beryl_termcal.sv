// beryl_termcal: termination calibration. Drives the trim code and term_cal's comparator clock
// (calclk) and reads its decision cmp (1 = the replica, so the termination, is above target:
// raise the code; the replica's resistance falls as the code rises).
//
// One decision: the trim code is set with calclk low and held SETTLE cycles (term_cal's filter
// settles in 0.2 ns); calclk rises and stays high HIGH cycles; the StrongARM decides on the rising
// edge and its SR latch holds cmp until the next one (valid 2.5 ns after the edge at the slow
// corner). cmp crosses into clk through a two-flop synchroniser and is read in the last high cycle,
// at least three cycles (24 ns) after the edge. calclk then stays low LOW cycles (the comparator's
// reset phase). Each trial takes three decisions and keeps the majority, so that one decision near
// the threshold (noise, a metastable first stage) does not steer the search.
//
// Search: successive approximation from the MSB: a trial bit is kept when the decision is 1. The
// result k is the highest code deciding 1. Confirmation: k must decide 1 and k + 1 must decide 0
// (a crossing). No crossing (every decision the same: k = 31 deciding 1 has no k + 1; or code 0
// deciding 0) or a failed confirmation flags nobracket (a pulse) and starts again; the sequencer's
// time-out ends the retries. done stays high with the code once confirmed, until run falls; trim
// holds its last value when run is low.
module beryl_termcal #(
    parameter int SETTLE = 4,
    parameter int HIGH   = 4,
    parameter int LOW    = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       cmp,        // asynchronous: term_cal's decision
    output logic [4:0] trim,
    output logic       calclk,
    output logic       done,
    output logic       nobracket
);
  typedef enum logic [2:0] {
    S_IDLE,
    S_SETTLE,
    S_HIGH,
    S_LOW,
    S_DECIDE,
    S_DONE
  } state_t;

  typedef enum logic [1:0] {
    P_SEARCH,    // five trials, bit 4 down to bit 0
    P_CONFIRM_K, // k must decide 1
    P_CONFIRM_K1 // k + 1 must decide 0
  } phase_t;

  state_t     state;
  phase_t     phase;
  logic [7:0] timer;
  logic [1:0] votes;      // decisions taken for this trial
  logic [1:0] ones;       // of which 1
  logic [2:0] bitpos;
  logic [4:0] result;
  logic       cmp_s;
  logic       decision;   // majority of three

  beryl_sync2 #(.W(1)) u_cmp (.clk(clk), .rst_n(rst_n), .d(cmp), .q(cmp_s));

  assign decision = ones >= 2'd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      phase     <= P_SEARCH;
      timer     <= 8'd0;
      votes     <= 2'd0;
      ones      <= 2'd0;
      bitpos    <= 3'd4;
      result    <= 5'd0;
      trim      <= 5'd0;
      calclk    <= 1'b0;
      done      <= 1'b0;
      nobracket <= 1'b0;
    end else begin
      nobracket <= 1'b0;
      if (!run) begin
        state  <= S_IDLE;
        calclk <= 1'b0;
        done   <= 1'b0;
      end else begin
        case (state)
          S_IDLE: begin
            phase  <= P_SEARCH;
            bitpos <= 3'd4;
            result <= 5'd0;
            trim   <= 5'd16;
            votes  <= 2'd0;
            ones   <= 2'd0;
            timer  <= 8'(SETTLE - 1);
            state  <= S_SETTLE;
          end
          S_SETTLE: begin
            if (timer == 8'd0) begin
              calclk <= 1'b1;
              timer  <= 8'(HIGH - 1);
              state  <= S_HIGH;
            end else begin
              timer <= timer - 1'b1;
            end
          end
          S_HIGH: begin
            if (timer == 8'd0) begin
              // cmp_s now shows the decision of this calclk edge
              calclk <= 1'b0;
              votes  <= votes + 1'b1;
              ones   <= ones + {1'b0, cmp_s};
              timer  <= 8'(LOW - 1);
              state  <= S_LOW;
            end else begin
              timer <= timer - 1'b1;
            end
          end
          S_LOW: begin
            if (timer != 8'd0) begin
              timer <= timer - 1'b1;
            end else if (votes == 2'd3) begin
              state <= S_DECIDE;
            end else begin
              calclk <= 1'b1;
              timer  <= 8'(HIGH - 1);
              state  <= S_HIGH;
            end
          end
          S_DECIDE: begin
            votes <= 2'd0;
            ones  <= 2'd0;
            timer <= 8'(SETTLE - 1);
            state <= S_SETTLE;
            case (phase)
              P_SEARCH: begin
                if (bitpos != 3'd0) begin
                  bitpos <= bitpos - 1'b1;
                  trim   <= (decision ? trim : result) | (5'd1 << (bitpos - 1'b1));
                  if (decision) result <= trim;
                end else begin
                  if (decision) result <= trim;
                  if (decision && trim == 5'd31) begin
                    // 1 at every trial up to code 31: no crossing
                    nobracket <= 1'b1;
                    state     <= S_IDLE;
                  end else begin
                    phase <= P_CONFIRM_K;
                    trim  <= decision ? trim : result;
                  end
                end
              end
              P_CONFIRM_K: begin
                if (decision) begin
                  phase <= P_CONFIRM_K1;
                  trim  <= trim + 5'd1;
                end else begin
                  // k decides 0 (code 0 below target, or an unsteady comparator)
                  nobracket <= 1'b1;
                  state     <= S_IDLE;
                end
              end
              default: begin  // P_CONFIRM_K1
                if (!decision) begin
                  trim  <= trim - 5'd1;
                  state <= S_DONE;
                end else begin
                  nobracket <= 1'b1;
                  state     <= S_IDLE;
                end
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
