// beryl_regs: the register interface, in the 125 MHz domain. A plain bus: addr, wdata, we and re
// are sampled on clk's rising edge; a write takes effect at that edge; rdata is registered and
// valid from the edge after re, until the next read. 16-bit registers:
//
//   0x00 ID          RO  0xBE71
//   0x01 CTRL        RW  [0] start (write 1: a pulse; reads 0) [1] half (5 Gb/s mode) [2] idle
//                        [3] trim override [4] centring-code override [5] pump-code override
//                        [6] PRBS counters clear (write 1: a pulse; reads 0)
//   0x02 STATUS      RO  [3:0] sequencer state [4] locked [5] calibration done [6] acquisition done
//                        [7] en [8] PRBS in sync [9] rstdiv [10] idle output [11] half output
//   0x03 FLAGS       W1C sticky, write 1 to clear: [0] power-up time-out (no PFD edges)
//                        [1] calibration time-out [2] acquisition time-out [3] lock time-out
//                        [4] wake time-out (no good wake window: back to acquisition)
//                        [5] lock lost [6] calibration found no crossing
//                        [7] acquisition found no crossing [8] PRBS errors counted [9] PRBS sync lost
//                        [10] a centring-code override outside the DAC's range was refused
//                        [11] a grant of the shared reference loop arrived while the lane was not
//                        asking for it, and was ignored (beryl_seq; the two-lane slice only: the single
//                        lane's own loop is granted only while it asks, and never sets it)
//                        [12] a mode change refused: a write of CTRL whose half bit differs from the mode in
//                        use while the sequencer is in PFDWAIT, CAL, ACQ or LOCK (the loop being
//                        acquired at the mode's rate and pump code); CTRL[1] keeps its value, the write's
//                        other bits are taken. A write that also starts the lane (CTRL[0] = 1) restarts
//                        from PWRUP and is taken whole, and a change in any other state (OFF, PWRUP, DATA,
//                        IDLE, WAKE, WAKELOCK, FAIL) is taken as before: in DATA the half pin follows at
//                        once, the pump code with it (beryl_icp's table), the lane stays in DATA with its
//                        centring code, and lock detect (the word clock, counted at the new mode's rate)
//                        keeps or drops the lock as the loop holds the new rate or not
//   0x04 TRIM        RO  [4:0] trim code in use          0x05 TRIM_OVR  RW [4:0] its override
//   0x06 CODE        RO  [8:0] centring code in use      0x07 CODE_OVR  RW [8:0] its override: a write
//                        above the top code (any of bits 15:9 set: outside centre_dac's 0 .. 511) is
//                        refused, the register keeps its value, and FLAGS[10] is set
//   (the centring code's width is beryl_pkg's CENTRE_BITS; TRIM_OVR and ICP_OVR keep their low bits)
//   0x08 ICP         RO  [1:0] pump code in use          0x09 ICP_OVR   RW [1:0] its override
//   0x0A LOSTCOUNT   RO  [7:0] times lock was lost since the last start (saturating)
//   0x0B SLIPS       RO  [7:0] slow and [15:8] fast slips (of the word clock) in lock detect's last window
//   0x0C ACQDEFICIT  RO  [7:0] the last deficit frequency acquisition measured
//   0x0D WAKECYCLES  RO  cycles from the end of idle to data at the last wake (saturating)
//   0x0E PRBSERR_LO  RO  PRBS errors, low half; reading it latches the high half for 0x0F
//   0x0F PRBSERR_HI  RO
//   0x10 PRBSWORD_LO RO  80-bit words checked in sync, low half; latches the high half for 0x11
//   0x11 PRBSWORD_HI RO
//   0x12 PRBSRESYNC  RO  [7:0] times the checker lost sync since the last clear
//   0x13 SCRATCH     RW  [15:0] no function: a full-width register for bus checks
//   0x14 WAKESLIPS   RO  [7:0] slow and [15:8] fast slips (of the word clock) in the wake detector's last window
// Other addresses read 0 and ignore writes. start_in (a pulse from outside the lane: the two-lane slice's
// START2, beryl_logic2) starts the lane as a write of CTRL[0] does, without touching CTRL's other bits.
module beryl_regs
  import beryl_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,
    input  logic        start_in,
    // control
    output logic        start,
    output logic        half,
    output logic        idle_req,
    output logic        ovr_trim,
    output logic        ovr_code,
    output logic        ovr_icp,
    output logic        prbs_clear,
    output logic [4:0]  trim_ovr,
    output logic [CENTRE_BITS-1:0] code_ovr,
    output logic [1:0]  icp_ovr,
    // status
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        cal_done,
    input  logic        acq_done,
    input  logic        en,
    input  logic        prbs_sync,
    input  logic        rstdiv,
    input  logic        idle,
    input  logic [4:0]  trim,
    input  logic [CENTRE_BITS-1:0] code,
    input  logic [1:0]  icp,
    input  logic [7:0]  slow_slips,
    input  logic [7:0]  fast_slips,
    input  logic [7:0]  wake_slow_slips,
    input  logic [7:0]  wake_fast_slips,
    input  logic [7:0]  acq_deficit,
    input  logic [15:0] wake_cycles,
    input  logic [31:0] prbs_errors,
    input  logic [31:0] prbs_words,
    input  logic [7:0]  prbs_resyncs,
    // flag events (pulses)
    input  logic        ev_pwr_timeout,
    input  logic        ev_cal_timeout,
    input  logic        ev_acq_timeout,
    input  logic        ev_lock_timeout,
    input  logic        ev_wake_timeout,
    input  logic        ev_lock_lost,
    input  logic        ev_cal_nobracket,
    input  logic        ev_acq_nobracket,
    input  logic        ev_grant_stray
);
  localparam logic [15:0] ID = 16'hBE71;

  logic [12:0] flags;
  logic [12:0] flag_set;
  logic        code_refused;      // a write to CODE_OVR above the top code, this cycle
  logic        mode_refused;      // a write of CTRL changing half while the loop is acquired, this cycle
  logic        acquiring;         // the sequencer in PFDWAIT, CAL, ACQ or LOCK (beryl_seq's states 2 to 5)
  logic [7:0]  lost_count;
  logic [15:0] err_hi_shadow;
  logic [15:0] word_hi_shadow;
  logic [7:0]  resyncs_seen;
  logic [15:0] scratch;
  logic        wr_ctrl, wr_flags;

  assign wr_ctrl  = we && addr == 5'h01;
  assign wr_flags = we && addr == 5'h03;
  assign code_refused = we && addr == 5'h07 && wdata > 16'(CENTRE_MAX);
  assign acquiring    = state >= 4'd2 && state <= 4'd5;
  assign mode_refused = wr_ctrl && !wdata[0] && wdata[1] != half && acquiring;

  always_comb begin
    flag_set = {mode_refused, ev_grant_stray, code_refused, prbs_resyncs != resyncs_seen && prbs_resyncs != 8'd0, prbs_errors != 32'd0,
                ev_acq_nobracket, ev_cal_nobracket, ev_lock_lost, ev_wake_timeout,
                ev_lock_timeout, ev_acq_timeout, ev_cal_timeout, ev_pwr_timeout};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      half           <= 1'b0;
      idle_req       <= 1'b0;
      ovr_trim       <= 1'b0;
      ovr_code       <= 1'b0;
      ovr_icp        <= 1'b0;
      prbs_clear     <= 1'b0;
      trim_ovr       <= 5'd0;
      code_ovr       <= '0;
      icp_ovr        <= 2'd0;
      flags          <= 13'd0;
      lost_count     <= 8'd0;
      err_hi_shadow  <= 16'd0;
      word_hi_shadow <= 16'd0;
      resyncs_seen   <= 8'd0;
      scratch        <= 16'd0;
      rdata          <= 16'd0;
    end else begin
      start      <= (wr_ctrl && wdata[0]) || start_in;
      prbs_clear <= wr_ctrl && wdata[6];
      if (wr_ctrl) begin
        if (!mode_refused) half <= wdata[1];
        idle_req <= wdata[2];
        ovr_trim <= wdata[3];
        ovr_code <= wdata[4];
        ovr_icp  <= wdata[5];
      end
      if (we && addr == 5'h05) trim_ovr <= wdata[4:0];
      if (we && addr == 5'h07 && !code_refused) code_ovr <= wdata[CENTRE_BITS-1:0];
      if (we && addr == 5'h09) icp_ovr  <= wdata[1:0];
      if (we && addr == 5'h13) scratch  <= wdata;

      // sticky flags: an event sets, a written 1 clears (an event in the same cycle wins)
      flags <= (flags & ~(wr_flags ? wdata[12:0] : 13'd0)) | flag_set;
      resyncs_seen <= prbs_resyncs;

      if (start) lost_count <= 8'd0;
      else if (ev_lock_lost && lost_count != 8'hFF) lost_count <= lost_count + 1'b1;

      if (re) begin
        case (addr)
          5'h00: rdata <= ID;
          5'h01: rdata <= {10'd0, ovr_icp, ovr_code, ovr_trim, idle_req, half, 1'b0};
          5'h02: rdata <= {4'd0, half, idle, rstdiv, prbs_sync, en, acq_done, cal_done, locked, state};
          5'h03: rdata <= {3'd0, flags};
          5'h04: rdata <= {11'd0, trim};
          5'h05: rdata <= {11'd0, trim_ovr};
          5'h06: rdata <= 16'(code);
          5'h07: rdata <= 16'(code_ovr);
          5'h08: rdata <= {14'd0, icp};
          5'h09: rdata <= {14'd0, icp_ovr};
          5'h0A: rdata <= {8'd0, lost_count};
          5'h0B: rdata <= {fast_slips, slow_slips};
          5'h0C: rdata <= {8'd0, acq_deficit};
          5'h0D: rdata <= wake_cycles;
          5'h0E: begin
            rdata         <= prbs_errors[15:0];
            err_hi_shadow <= prbs_errors[31:16];
          end
          5'h0F: rdata <= err_hi_shadow;
          5'h10: begin
            rdata          <= prbs_words[15:0];
            word_hi_shadow <= prbs_words[31:16];
          end
          5'h11: rdata <= word_hi_shadow;
          5'h12: rdata <= {8'd0, prbs_resyncs};
          5'h13: rdata <= scratch;
          5'h14: rdata <= {wake_fast_slips, wake_slow_slips};
          default: rdata <= 16'd0;
        endcase
      end
    end
  end
endmodule
