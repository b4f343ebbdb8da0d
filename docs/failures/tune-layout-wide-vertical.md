# tune layout: the reference rppd's vdd end left open (LVS)

Seen: lvs said that port vdd lacked one rppd end; the reference rppd's east terminal was a net
of its own.

Cause: the vdd Metal4 vertical on that pad was 1.0 um wide and the pad's Metal3 landing 0.5 um;
layout/tune.tcl puts a Via3 only where a vertical lies wholly on a wire of its net, so none was
drawn there.

Fix: that vertical is 0.4 um wide (its current is the reference's 40 uA), within the landing;
the other vdd verticals, on the 3 um strap and the rows' tracks, stay 1.0 um.
