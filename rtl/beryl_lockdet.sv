// beryl_lockdet: lock detect from cycle slips, counted over windows of WIN cycles of clk. Its input (dn_step)
// is beryl_wordmon's count of the lane's own word clock at the rate of fdiv (VCO / 40) against clk, read as
// the PFD's dn edges were read (until issue 25 the single lane's lock detect counted the PFD's dn edges
// themselves; both tops now count the word clock, so the reference loop can be off after the handover).
//
// With the phase detector driving the loop, the VCO follows the data, which may be 300 ppm off the
// reference: fdiv then slips 0.61 cycles per 2048 reference cycles, so a window of 2048 holds 0 or 1
// slip (up to 488 ppm). Out of lock the VCO sits near its free-running frequency, whose error is
// larger (the centring residual, up to half a step, 0.3 to 0.6%: 6 to 12 slips a window; a step
// beyond the hold range, tens). Per window (from beryl_wordmon's steps): the slow slips are the
// deficit WIN - (counts); the fast slips are the cycles with two counts (beryl_wordmon). A
// window is good when both are at most TOL: with TOL = 1, a VCO more than 0.1% (4.9 MHz) from
// 5 GHz fails it. So lock detect says the loop holds the VCO at the data's rate, near the
// reference's; that the data are sampled inside the eye is the PRBS checker's to show.
//
// locked rises after GOOD good windows in a row and falls after BAD bad windows in a row (lost
// pulses then). enable low clears everything (no lost pulse). preset (a pulse, with enable high)
// sets locked and starts a fresh window: the sequencer's wake path, whose own short confirmation
// has passed, hands the loop to this detector as locked, so that BAD bad windows then drop it as
// in any other lock. slow_slips and fast_slips hold the last window's counts (saturated) for the
// registers.
//
// The same module, with other parameters, is the wake path's short confirmation in beryl_lanectl
// (WIN = 128, TOL = 1, GOOD = 1, preset tied low): 300 ppm gives 0.04 slips in 128 cycles (0 or 1,
// up to 7800 ppm), so a loop that holds the data passes its first window; a VCO more than
// 2 / 128 (1.6 %, 78 MHz, beyond the loop's hold range, 57 to 74 MHz at the three corners) from
// 5 GHz gives at least 2 slips and fails every window. Between 0.1 % and 1.6 % the short window
// can pass, and this detector's normal windows (2048 cycles, at most 1 slip) then drop the lock.
module beryl_lockdet #(
    parameter int WIN  = 2048,
    parameter int TOL  = 1,
    parameter int GOOD = 2,
    parameter int BAD  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       preset,
    input  logic [1:0] dn_step,
    output logic       locked,
    output logic       lost,
    output logic [7:0] slow_slips,
    output logic [7:0] fast_slips
);
  // WIN below 2^15, GOOD and BAD below 256
  logic [15:0] timer;
  logic [15:0] count;
  logic [15:0] doubles;
  logic [7:0]  good_run;
  logic [7:0]  bad_run;
  logic [15:0] d_win;
  logic [15:0] doubles_next;
  logic [15:0] count_next;
  logic        good;

  always_comb begin
    count_next   = count + 16'(dn_step);
    doubles_next = doubles + ((dn_step == 2'd2) ? 16'd1 : (dn_step == 2'd3) ? 16'd2 : 16'd0);
    d_win        = (count_next >= 16'(WIN)) ? 16'd0 : 16'(WIN) - count_next;
    good         = (d_win <= 16'(TOL)) && (doubles_next <= 16'(TOL));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer      <= 16'(WIN - 1);
      count      <= 16'd0;
      doubles    <= 16'd0;
      good_run   <= 8'd0;
      bad_run    <= 8'd0;
      locked     <= 1'b0;
      lost       <= 1'b0;
      slow_slips <= 8'd0;
      fast_slips <= 8'd0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        timer    <= 16'(WIN - 1);
        count    <= 16'd0;
        doubles  <= 16'd0;
        good_run <= 8'd0;
        bad_run  <= 8'd0;
        locked   <= 1'b0;
      end else if (preset) begin
        timer    <= 16'(WIN - 1);
        count    <= 16'd0;
        doubles  <= 16'd0;
        good_run <= 8'd0;
        bad_run  <= 8'd0;
        locked   <= 1'b1;
      end else if (timer != 16'd0) begin
        timer   <= timer - 1'b1;
        count   <= count_next;
        doubles <= doubles_next;
      end else begin
        // end of a window
        timer      <= 16'(WIN - 1);
        count      <= 16'd0;
        doubles    <= 16'd0;
        slow_slips <= (d_win > 16'd255) ? 8'd255 : d_win[7:0];
        fast_slips <= (doubles_next > 16'd255) ? 8'd255 : doubles_next[7:0];
        if (good) begin
          bad_run <= 8'd0;
          if (!locked) begin
            if (good_run == 8'(GOOD - 1)) begin
              locked   <= 1'b1;
              good_run <= 8'd0;
            end else begin
              good_run <= good_run + 1'b1;
            end
          end
        end else begin
          good_run <= 8'd0;
          if (locked) begin
            if (bad_run == 8'(BAD - 1)) begin
              locked  <= 1'b0;
              lost    <= 1'b1;
              bad_run <= 8'd0;
            end else begin
              bad_run <= bad_run + 1'b1;
            end
          end
        end
      end
    end
  end
endmodule
