// beryl_refpwr: the reference loop's power controller (its div40 and the PFD that div40 feeds), used by both
// tops: the single lane's own loop (beryl_logic: req is the lane's request, grant = ready) and the two-lane
// slice's shared loop (beryl_logic2: req is either lane's request, the arbiter's grant gated by ready).
//
// Pins it drives (CMOS at vdd, registered, so neither glitches):
//   refoff  1 = div40's CML stages off: their rail switch (railsw) open; the PFD then sees no fdiv edges
//   rstref  1 = div40 held in reset
// With req low both are high (the loop off). When req rises, refoff falls on the next clock edge, rstref
// REF_WAKE cycles after it (the rail's power-up wait), and ready rises REF_RUN cycles after rstref's
// fall: div40's first fdiv edge, and the PFD monitor's synchronisers (beryl_pfdmon, three cycles) passing
// its first counts, come before it, so a frequency acquisition that starts on ready counts a divider
// already running. req falling (neither lane asks) turns the loop off on the next edge: ready falls,
// refoff and rstref rise together.
// The counts (clk at 125 MHz, 8 ns):
//   REF_WAKE 8 (64 ns): div40's rail (vsw_f) is back within twice its switch's drop of vcc 3.9 / 5.2 /
//            3.3 ns after refoff falls (tt / slow / fast; benches/div40_wake.sp, schematic), so the wait
//            has more than twelve times that; fdiv's first good edge comes 77 / 75 / 73 ns after refoff
//            falls with rstref released at 64 ns, inside REF_WAKE + REF_RUN (128 ns)
//   REF_RUN  8 (64 ns): fdiv's first rising edge comes 9.7 ns (tt), 11.6 ns (slow), 5.5 ns (fast) after
//            rstref falls (div40's header, schematic), then three clk cycles through the synchronisers
// A request that comes while the loop is powering up (req held high by the sequencer: PWRUP held at its
// last count, ACQ's timer held at 0) is held until ready and then served; it is never lost, since req
// is a level that stays high until the lane has the loop.
module beryl_refpwr #(
    parameter int REF_WAKE = 8,
    parameter int REF_RUN  = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    output logic refoff,
    output logic rstref,
    output logic ready
);
  localparam int TOP = REF_WAKE + REF_RUN;     // below 256
  logic [7:0] count;                           // cycles since refoff fell (saturating at TOP)

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= 8'd0;
      refoff <= 1'b1;
      rstref <= 1'b1;
      ready  <= 1'b0;
    end else if (!req) begin
      count  <= 8'd0;
      refoff <= 1'b1;
      rstref <= 1'b1;
      ready  <= 1'b0;
    end else begin
      if (count != 8'(TOP)) count <= count + 8'd1;
      refoff <= 1'b0;
      rstref <= count < 8'(REF_WAKE);
      ready  <= count >= 8'(TOP);
    end
  end
endmodule
