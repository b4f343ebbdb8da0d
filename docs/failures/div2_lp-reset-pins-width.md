# div2_lp: reset pins too narrow at a third of the current

**Seen.** benches/div2_lp.sp, schematic, slow, with ck25 running during reset (2026-12-23): with the reset
pins (xpr1/xpr2, sg13_hv_pmos) at 8 um, rst = 1 held op - on at only 0.103 V; at 6 um the ring broke out of
reset (six crossings while rst = 1).

**Cause.** The pins must hold each latch's qp at vcl against the latch's regeneration; div2_lp's latches
(cml_latch_lp) carry a third of cml_latch's current on three-times longer loads, but a running clock still
toggles the clock pairs under the held latches, and a narrow pin's on-resistance against the load let the
output swing back.

**Fix.** 12 um pins (half of div2's 24 um), twice the failing width: 0.272 V held at slow with the clock
static, 0.182 V with it running, no crossing under reset at any corner (div2_lp's header).
