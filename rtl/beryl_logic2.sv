// beryl_logic2: the two-lane slice's control logic, top level (circuits/lanes2.spice: two receiver lanes,
// a and b, and one reference loop, refsel, div40 and PFD, shared between them). Two beryl_lanectl, the
// single lane's logic (each lane's registers, sequencer, calibration, acquisition, lock detect, pump code
// and PRBS checker, kept apart; lock detect on each lane's own word clock), the shared loop's arbiter and
// its power controller (beryl_refpwr, as the single lane's). It runs at 125 MHz on clk, derived from the
// reference, as beryl_logic does; each lane's clk250 is its own domain.
//
// The arbiter: a lane asks for the loop (req, beryl_seq) from the end of its power-up wait through PFDWAIT,
// CAL and ACQ. With the loop free, a lane that asks is chosen (both asking at once: the one not served
// last, lane a first after reset; the other is served in turn once the loop is free again, never both), sel is set to it (refsel passes its Q clock to div40), and after SEL_SETTLE cycles
// it gets grant; it holds it until it stops asking (its acquisition ended, failed or restarted), then the
// loop is free. The lane that holds the loop sees the PFD's counts; the other lane's acquisition and
// PFDWAIT wait (beryl_seq), while its lock detect, in LOCK, WAKELOCK and DATA, counts its own word clock.
// sel changes only while neither lane holds grant, so a lane under acquisition always counts its own VCO;
// refsel keeps the lane carrying data at the same load whichever is selected (its sheet).
// The shared loop's power (beryl_refpwr, its header): refoff (1 = div40's CML stages off, their rail switch
// open) and rstref (1 = div40 held in reset) are high whenever neither lane asks; when either asks, refoff
// falls, rstref REF_WAKE cycles later and ready REF_RUN cycles after that. The arbiter's grant reaches
// the lanes gated by ready, so a lane chosen while the loop powers up waits for it (its SEL_SETTLE runs
// meanwhile); both lanes asking while it powers up are held and then served in turn as above; once both
// are handed over (LOCK, DATA and after) the loop is off again. (Until issue 25, rstref fell with the first
// lane's rstdiv and the loop ran throughout.)
//
// Register bus: reg_lane chooses the register file, reg_addr the register in it (reg_we, reg_re, reg_rdata
// as beryl_regs: sampled on clk's rising edge, rdata valid from the edge after re):
//   reg_lane 0   lane a's registers (beryl_regs' map)
//   reg_lane 1   lane b's registers
//   reg_lane 2   the slice's: 0x00 ID2 RO 0xBE72
//                             0x01 STATUS2 RO [0] grant a [1] grant b [2] sel [3] rstref [4] req a [5] req b
//                                  [6] refoff [7] ready (the loop powered up)
//                             0x02 FLAGS2 W1C sticky, write 1 to clear: [0] an access at lane index 3 was
//                                  refused [1] a code written for lane a while it held the shared loop
//                                  was refused [2] the same for lane b
//                             0x03 START2 W [0] start lane a [1] start lane b (write 1: a pulse, reads 0):
//                                  with both bits, both lanes start on the same edge, as CTRL[0] written
//                                  to each would start it, and both ask for the loop on the same cycle
//                             others read 0 and ignore writes
//   reg_lane 3   no such lane: a write is refused (nothing changes), a read returns 0; FLAGS2[0] is set
// A code written for a lane (TRIM_OVR 0x05, CODE_OVR 0x07, ICP_OVR 0x09) while that lane holds the shared
// loop (PFDWAIT to the end of ACQ: its calibration and acquisition in progress) is refused: the lane's
// register keeps its value, and FLAGS2[1] or [2] is set. refused mirrors FLAGS2[2:0].
module beryl_logic2
  import beryl_pkg::*;
#(
    parameter int SEL_SETTLE = 8,      // cycles from sel's change to grant: refsel and div40 settle in ns
    parameter int REF_WAKE   = 8,      // the shared loop's power-up (beryl_refpwr's header)
    parameter int REF_RUN    = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    // register bus
    input  logic [1:0]  reg_lane,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [15:0] reg_rdata,
    output logic [2:0]  refused,
    // the shared reference loop
    input  logic        up,
    input  logic        dn,
    output logic        sel,
    output logic        refoff,
    output logic        rstref,
    output logic [1:0]  grant,
    // lane a
    input  logic        cmp_a,
    output logic        calclk_a,
    output logic [4:0]  trim_a,
    output logic [CENTRE_BITS-1:0] code_a,
    output logic [1:0]  icp_a,
    output logic        en_a, rstdiv_a, half_a, idle_a, locked_a,
    input  logic        clk250_a,
    input  logic [39:0] q_a,
    output logic [79:0] q80_a,
    output logic        q80_valid_a,
    // lane b
    input  logic        cmp_b,
    output logic        calclk_b,
    output logic [4:0]  trim_b,
    output logic [CENTRE_BITS-1:0] code_b,
    output logic [1:0]  icp_b,
    output logic        en_b, rstdiv_b, half_b, idle_b, locked_b,
    input  logic        clk250_b,
    input  logic [39:0] q_b,
    output logic [79:0] q80_b,
    output logic        q80_valid_b
);
  localparam logic [4:0] A_TRIM_OVR = 5'h05, A_CODE_OVR = 5'h07, A_ICP_OVR = 5'h09;

  logic        rstc_n;
  logic [1:0]  req;
  logic [1:0]  we_lane;
  logic [15:0] rdata_a, rdata_b;
  logic        owner;            // the lane chosen (0 = a, 1 = b), as sel
  logic        last;             // the lane served last
  logic [1:0]  arb;              // 0 free, 1 settling, 2 held
  logic [7:0]  settle;
  logic        code_reg;
  logic [1:0]  lane_q;
  logic [15:0] slice_rdata;
  logic [2:0]  flags;
  logic [1:0]  start2;           // START2's pulses, one a lane
  logic [1:0]  held;             // the arbiter's choice: the lane that holds the loop once it is up
  logic        ready;            // the shared loop is powered up (beryl_refpwr)

  beryl_rstsync u_rstc (.clk(clk), .rst_n(rst_n), .rst_n_sync(rstc_n));

  // ---- register bus: each lane's own file, the slice's, and the refusals
  assign code_reg = reg_addr == A_TRIM_OVR || reg_addr == A_CODE_OVR || reg_addr == A_ICP_OVR;
  assign we_lane[0] = reg_we && reg_lane == 2'd0 && !(code_reg && grant[0]);
  assign we_lane[1] = reg_we && reg_lane == 2'd1 && !(code_reg && grant[1]);

  always_ff @(posedge clk or negedge rstc_n) begin
    if (!rstc_n) begin
      flags       <= 3'd0;
      start2      <= 2'd0;
      lane_q      <= 2'd0;
      slice_rdata <= 16'd0;
    end else begin
      if (reg_re) begin
        lane_q <= reg_lane;
        case (reg_addr)
          5'h00:   slice_rdata <= 16'hBE72;
          5'h01:   slice_rdata <= {8'd0, ready, refoff, req[1], req[0], rstref, sel, grant[1], grant[0]};
          5'h02:   slice_rdata <= {13'd0, flags};
          default: slice_rdata <= 16'd0;
        endcase
      end
      if (reg_we && reg_lane == 2'd2 && reg_addr == 5'h02) flags <= flags & ~reg_wdata[2:0];
      start2 <= (reg_we && reg_lane == 2'd2 && reg_addr == 5'h03) ? reg_wdata[1:0] : 2'd0;
      if ((reg_we || reg_re) && reg_lane == 2'd3) flags[0] <= 1'b1;
      if (reg_we && reg_lane == 2'd0 && code_reg && grant[0]) flags[1] <= 1'b1;
      if (reg_we && reg_lane == 2'd1 && code_reg && grant[1]) flags[2] <= 1'b1;
    end
  end

  always_comb begin
    case (lane_q)
      2'd0:    reg_rdata = rdata_a;
      2'd1:    reg_rdata = rdata_b;
      2'd2:    reg_rdata = slice_rdata;
      default: reg_rdata = 16'd0;
    endcase
  end
  assign refused = flags;

  // ---- the shared loop's power, and its arbiter (grant: its choice once the loop is up)
  beryl_refpwr #(.REF_WAKE(REF_WAKE), .REF_RUN(REF_RUN)) u_refpwr (
      .clk(clk), .rst_n(rstc_n), .req(req[0] || req[1]), .refoff(refoff), .rstref(rstref), .ready(ready));

  assign grant = held & {2{ready}};

  always_ff @(posedge clk or negedge rstc_n) begin
    if (!rstc_n) begin
      arb    <= 2'd0;
      owner  <= 1'b0;
      last   <= 1'b1;
      settle <= 8'd0;
      held   <= 2'd0;
      sel    <= 1'b0;
    end else begin
      case (arb)
        2'd0: if (req != 2'd0) begin
          owner <= (req == 2'b11) ? !last : req[1];
          sel      <= (req == 2'b11) ? !last : req[1];
          settle   <= 8'd0;
          arb      <= 2'd1;
        end
        2'd1: if (!req[owner]) arb <= 2'd0;
              else if (settle == 8'(SEL_SETTLE - 1)) begin
                held[owner] <= 1'b1;
                arb <= 2'd2;
              end else settle <= settle + 8'd1;
        default: if (!req[owner]) begin
          held  <= 2'd0;
          last  <= owner;
          arb   <= 2'd0;
        end
      endcase
    end
  end

  // ---- the two lanes
  beryl_lanectl u_a (
      .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(we_lane[0]),
      .reg_re(reg_re && reg_lane == 2'd0), .reg_rdata(rdata_a), .start_in(start2[0]), .cmp(cmp_a), .calclk(calclk_a),
      .trim(trim_a), .up(up), .dn(dn), .code(code_a), .icp(icp_a), .en(en_a), .rstdiv(rstdiv_a),
      .half(half_a), .idle(idle_a), .locked(locked_a), .clk250(clk250_a), .q(q_a), .q80(q80_a),
      .q80_valid(q80_valid_a), .grant(grant[0]), .req(req[0]));

  beryl_lanectl u_b (
      .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(we_lane[1]),
      .reg_re(reg_re && reg_lane == 2'd1), .reg_rdata(rdata_b), .start_in(start2[1]), .cmp(cmp_b), .calclk(calclk_b),
      .trim(trim_b), .up(up), .dn(dn), .code(code_b), .icp(icp_b), .en(en_b), .rstdiv(rstdiv_b),
      .half(half_b), .idle(idle_b), .locked(locked_b), .clk250(clk250_b), .q(q_b), .q80(q80_b),
      .q80_valid(q80_valid_b), .grant(grant[1]), .req(req[1]));
endmodule
