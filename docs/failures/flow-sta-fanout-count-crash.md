# flow: the fanout violation count stops the timing session

**Seen.** flow/sta.tcl on the routed block (one corner's Liberty, the SDC, the corner's SPEF) printed
the slacks, the cell count and the slew and capacitance violation counts, then openroad ended on
signal 11 in `sta::CheckFanouts::check` at `sta::max_fanout_violation_count` (exit 139). With the
other reports removed it crashed the same way; with the count removed it ran to the end; a session
that ran `report_check_types -max_fanout -violators` first then gave the count (0) and ended cleanly.

**Cause.** Not found; the count's own set-up appears to be done by the report, not by the count.

**Fix.** flow/sta.tcl runs `report_check_types -max_slew -max_capacitance -max_fanout -violators`
(which also lists any violator in the report) before the three counts. benches/flow.py fails on any
non-zero exit of openroad, so a crash there gives no slack.
