#!/usr/bin/env python3
"""The idle bench: the transistor lane's supply power in idle over its power while active, at tt.

    python3 benches/idle.py [--corner tt]      (signoff runs it at tt alone: the row is the typical's)

Two runs of the whole transistor lane, idle first (beryl.lane.lanedeck's deck and start procedure: every block as
transistors, the VCO and tune as their extraction under signoff, the bench transmitter, channel and
pads; the operating point held off balance, KLU, gear, steps of at most 3 ps):

1. Idle: the logic's IDLE state as its pins give it: from the lane's held start (the operating
   point with idle = 0, en = 0, the dividers held by rstdiv, as the logic's power-up holds them),
   idle rises at IDLE_AT_NS with en = 0 (the pump off) and rstdiv high (the dividers held), the same
   codes, the same PRBS7 arriving at the pads; IDLE_NS long. The rail switches open and clamp their
   rails within a few ns (railsw's bench); the power is averaged over IDLE_WINDOW_NS, after that.
   (With idle high from the operating point on, the lane had no operating point:
   docs/failures/lane-idle-floating-rails.md.)
2. Active: idle = 0, en rising at 0.1 ns (the pump on, as at the lane's start), rstdiv falling at 0.3 ns, PRBS7
   through the channel, ACTIVE_NS long; the power averaged over ACTIVE_WINDOW_NS, one 40-bit word
   (whole periods of the 5, 2.5 and 1.25 GHz clocks and of clk250), from where the dividers and
   demultiplexers run.

The codes are stated, not trained (the power hangs on them by far less than the settling tolerance,
and training would add the block simulations and the logic to the bench's time): trim, centring and
pump codes as the logic finds them at tt (CODES), the coarse node at vref, where idle leaves it
(beryl/model/wake.py). The data's phase against the clock is left where the transmitter's start
puts it: the power of the CML data path does not depend on it.

The reference loop is off in both runs (refoff = 1, rstref = 1: beryl.lane.lanedeck, item 9): the logic holds
it off in idle and from the handover on, and the active run stands for the DATA state, so div40's CML
rail vsw_f is clamped to vss in both and its power is in neither.

Each run must be in its state: in the active run every switched rail of the receiver within RAIL_ON_DROP_V
of vcc, in the idle run every switched rail below RAIL_OFF_V throughout its window, and in both div40's
rail vsw_f below RAIL_OFF_V; and each window's power
must have settled (its two halves within SETTLE_TOL). Otherwise the bench fails: no figure, exit 1.
Prints power_ratio (idle over active, beryl.lane.idlepower) and '#' lines with both powers in mW.
"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac.termsearch import R_EXT  # noqa: E402
from beryl.kit import MODEL_NICE, BenchError, Context, yield_to_the_lane  # noqa: E402
from beryl.lane import idlepower, lanestart  # noqa: E402
from beryl.lane.lanedeck import REF_RAIL, UI, deck, initial_conditions, prepared, rail_nodes  # noqa: E402

# trim, centring and pump codes at tt: those the logic settled on at tt on the model of the extracted
# VCO in the lane bench's run (signoff sim of bench lane at tt, 2026-12-20: trim 15, centre 33 of the
# six-bit DAC, pump 0), the centring code put on the nine-bit DAC at the same current (8 x 33 = 264;
# centre_dac's code 8 c is the six-bit code c)
CODES = dict(trim=15, code=264, icp=0)
# the active window one word (4 ns) from 4 ns: from the power-up start the dividers, released at 0.3 ns,
# and the demultiplexers behind them draw about 5 % more from vcc until 3.5 ns (run of 2026-12-22 at tt:
# 59 to 61 mA over 2 to 3 ns, 56.2 to 56.5 mA in every half ns from 3.5 to 6 ns), so 2 to 6 ns was not settled
ACTIVE_NS = 8.05       # the window's end inside the run
ACTIVE_WINDOW_NS = (4.0, 8.0)
IDLE_AT_NS = 0.3       # idle rises here, after the start
IDLE_NS = 12.05
IDLE_WINDOW_NS = (8.0, 12.0)    # the rails below a tenth of vcc from about 6.5 ns at tt
SETTLE_TOL = 0.02
RAIL_OFF_V = 0.25      # a switched-off rail is clamped to vss (railsw); a tenth of vcc
RAIL_ON_DROP_V = 0.1   # an active rail sits about 20 mV under its supply (railsw's drop at 8 mA)
RAILS = tuple(f"v({n})" for n in rail_nodes())   # the lane's switched rails, as the deck holds them
REF_RAILS = (f"v({REF_RAIL})",)                   # div40's rail, off in both states (refoff = 1)


def one_run(ctx, idle, stop_ns, window_ns):
    codes = dict(CODES, rext=R_EXT, ic=initial_conditions(ctx, ctx.vdd / 2))
    if idle:
        codes["idle_at_ns"] = IDLE_AT_NS
    name = "idle_idle" if idle else "idle_active"
    text, _ = prepared(ctx, codes, lambda c: deck(ctx, c, int(round(stop_ns * 1e-9 / UI)) + 2, stop_ns,
                                                  closed=not idle, name=name, save=RAILS), name=name)
    # a hang guard (kit.Context.run multiplies it by its load factor): the bench gives up some CPU priority
    # (beryl.kit.MODEL_NICE); beside other benches (a run of 2026-12-22 with about twenty ngspice
    # processes on the eight cores) its 14.5 ns of lane had not ended at the earlier guard's 42 minutes
    ctx.run(name, text, minutes=40)
    plot = lanestart.shifted(ctx.dir / f"{name}.raw")
    t0, t1 = window_ns[0] * 1e-9, window_ns[1] * 1e-9
    if idle:
        levels = idlepower.rails_off(plot, RAILS, t0, t1, RAIL_OFF_V)
    else:
        levels = idlepower.rails_on(plot, RAILS, t0, t1, ctx.vcc, RAIL_ON_DROP_V)
    try:
        levels.update(idlepower.rails_off(plot, REF_RAILS, t0, t1, RAIL_OFF_V))
    except idlepower.IdleError as error:
        raise idlepower.IdleError(f"the reference loop is not off in the {name} run: {error}") from None
    power = idlepower.settled(plot, ctx.vcc, ctx.vdd, t0, t1, SETTLE_TOL)
    return power, levels


def describe(label, power, levels, window_ns):
    rails = ", ".join(f"{n[8:-1]} {lo:.3f} to {hi:.3f} V" for n, (lo, hi) in levels.items())
    return [f"{label} power {power['total'] * 1e3:.3f} mW (vcc {power['vcc'] * 1e3:.3f} mW, vdd "
            f"{power['vdd'] * 1e3:.3f} mW), averaged over {window_ns[0]:g} to {window_ns[1]:g} ns, "
            f"settled within {SETTLE_TOL * 100:g} %",
            f"{label} switched rails: {rails}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description="the idle bench: idle power over active power")
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    # its two whole-lane runs are one chain: MODEL_NICE, as the model bench's (beryl.kit)
    yield_to_the_lane(MODEL_NICE)
    start = time.monotonic()
    try:
        ctx = Context("idle", args.corner)
        idle, off = one_run(ctx, 1, IDLE_NS, IDLE_WINDOW_NS)      # first: a lane that never idles fails soonest
        active, on = one_run(ctx, 0, ACTIVE_NS, ACTIVE_WINDOW_NS)
        ratio = idlepower.power_ratio(idle, active)
    except (BenchError, ValueError, KeyError) as error:
        # the readers' and the measurement's errors are ValueErrors
        print(f"idle: {error}", file=sys.stderr)
        return 1
    info = [f"transistor lane at {ctx.corner} ({'VCO and tune extracted, signoff' if ctx.signoff else 'schematics, by hand'}), "
            f"codes stated: trim {CODES['trim']}, centre {CODES['code']}, pump {CODES['icp']}; coarse node at vref"]
    info += describe("active", active, on, ACTIVE_WINDOW_NS)
    info += describe("idle", idle, off, IDLE_WINDOW_NS)
    info.append(f"wall time {time.monotonic() - start:.0f} s; run folder {ctx.dir}")
    print("\n".join(f"# {line}" for line in info))
    print(f"power_ratio = {ratio:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
