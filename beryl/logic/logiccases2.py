"""The two-lane slice's logic cases: a cocotb test module, run inside Icarus Verilog by beryl.logic.logicsim
(top beryl_logic2, in the wrapper that beryl.logic.logicsim writes), closed around beryl.logic.analog2.Slice: two
lanes, each at its own parameter set, seed and data offset, and the reference loop they share.

Each case drives the real RTL through its register bus (reg_lane chooses lane a, lane b or the slice's
registers), with both lanes' analog sides and the shared loop on the pins, and checks itself, as
beryl.logic.logiccases does for the single lane (its Rig's register helpers and checks serve each lane here).
Throughout, a watcher checks the arbiter: never both grants, and sel on the lane that holds the loop
while it holds it; and another that each lane's acquisition starts only with the shared loop up (refoff and
rstref low, the power controller's ready high) and selected for that lane.

Kinds (the job's "kind"; the job file as beryl.logic.logiccases reads it, with "params": {"a": path, "b":
path}, "ppm": {"a": .., "b": ..}, "seeds": {"a": .., "b": ..}):
  slice_cold        both lanes started at once (lane b's CTRL written two cycles after lane a's): lane b asks for
                    the loop while it powers up for lane a (STATUS2 read then: both asking, refoff low, rstref
                    high, no grant); both are held until it is up and then served in turn (lane a first),
                    both reach data with their codes against their models' best and clean words, and the loop
                    is off (refoff and rstref high) once both are in data
  slice_one_fails   lane a's VCO can't reach 5 GHz: its acquisition times out to FAIL while lane b, which
                    waits for the loop, comes up to clean data after it
  slice_reacquire   both in data; lane a loses lock (a step of its VCO beyond the hold range) and is
                    acquired again through the shared loop while lane b carries data: lane b stays in DATA
                    with clean words and its model's phase in the eye throughout; while lane a holds the
                    loop, a code written for it and an access at lane index 3 are refused with their flags,
                    and a code written for lane b is taken
  slice_both_ask    both lanes started on the same edge (START2): both ask for the loop on the same cycle and
                    are served in turn, never both (lane a first, lane b having been served last after
                    reset); after lane a alone is acquired again, both started at once are served lane b
                    first; both end in data, and neither lane's FLAGS[11] (a grant it did not ask for) is set
"""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, First, Lock, ReadOnly, RisingEdge, ValueChange

from beryl.logic.analog2 import LANES, Slice
from beryl.logic.logiccases import (ALL_FLAGS, CODE_OVR, CTRL, F_ACQ, F_ACQNB, F_CAL, F_LOCK, F_LOST, F_PRBSERR,
                                    F_PWR, F_RESYNC, FLAGS, LOCK_WIN, LOSTCOUNT, S_ACQ, S_DATA, S_FAIL, START, STATUS,
                                    CaseFailure, LANE_PINS, Rig, add_tests, bus_read, bus_write, check, drive_model, flag_text,
                                    power_on)
from beryl.model.params import CENTRE_CODES, load

INDEX = {"a": 0, "b": 1}
SLICE_REGS = 2           # reg_lane of the slice's own registers
NO_LANE = 3              # a lane index out of range
ID2, STATUS2, FLAGS2, START2 = 0x00, 0x01, 0x02, 0x03
F_GRANT = 1 << 11                            # a lane's FLAGS[11]: a grant it did not ask for (beryl_regs)
# cycles from START2 until both lanes ask and one holds the loop: the power-up wait (beryl_seq's
# PWRUP_CYCLES, 512), the longer of the arbiter's SEL_SETTLE (8) and the shared loop's power-up (beryl_refpwr's
# REF_WAKE + REF_RUN, 16), and a margin
BOTH_ASK_CYCLES = 512 + 16 + 16
R_NOLANE, R_CODE_A, R_CODE_B = 1, 2, 4       # FLAGS2 bits


class LanePort(Rig):
    """One lane of the slice as the single lane's Rig sees its lane: its register file (at reg_lane =
    INDEX[name]), its pins (name_a or name_b), its model (the Slice's lane) and its parameters, so that
    Rig's pins, comparator and helpers (wait_state, prbs_window, data_check, codes, check_codes) serve it.
    Its pins are the lane's own (the reference loop's are the slice's, SliceRig's)."""

    pins = LANE_PINS

    def __init__(self, slice_rig, name, params):
        super().__init__(slice_rig.dut, slice_rig.case, params=params, lane=slice_rig.model.lanes[name])
        self.slice_rig = slice_rig
        self.name = name

    async def write(self, addr, data):
        await self.slice_rig.write(INDEX[self.name], addr, data)

    async def read(self, addr):
        return await self.slice_rig.read(INDEX[self.name], addr)

    def pin(self, name):
        return getattr(self.dut, f"{name}_{self.name}")


class SliceRig:
    """The DUT with its clock, its register bus (one transaction at a time), both lanes' models and the
    shared loop's on its pins, and the arbiter's watcher."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        params = {k: load(case["params"][k]) for k in LANES}
        self.model = Slice(params, seeds=case.get("seeds", {"a": 1, "b": 2}), ppm=case.get("ppm", {}))
        self.ports = {k: LanePort(self, k, params[k]) for k in LANES}
        self.bus = Lock()
        self.grants = []                 # [(time ns, grant)] every change of grant
        self.arbiter_errors = []
        self.loop_errors = []            # acquisition run while the shared loop was not up or not the lane's

    async def start(self):
        d = self.dut
        self.t0_ps = await power_on(d, ["reg_lane", "reg_addr", "reg_wdata", "reg_we", "reg_re", "up", "dn"]
                                    + [f"{name}_{k}" for k in LANES for name in ("cmp", "clk250", "q")])
        for port in self.ports.values():
            port.t0_ps = self.t0_ps
            port._pins()
            cocotb.start_soon(port._watch_pins())
            cocotb.start_soon(port._comparator())
        self._shared()
        cocotb.start_soon(self._watch_shared())
        for k in LANES:
            cocotb.start_soon(self._watch_acq(k, getattr(d.u_logic, f"u_{k}").acq_run))
        cocotb.start_soon(drive_model(d, self.model, self.t0_ps, "the slice's model"))

    # ---- the shared loop
    def _shared(self):
        d = self.dut
        self.model.set_shared(at=(get_sim_time("ps") - self.t0_ps) * 1e-12, sel=int(d.sel.value),
                              refoff=int(d.refoff.value), rstref=int(d.rstref.value))
        grant, sel = int(d.grant.value), int(d.sel.value)
        if not self.grants or self.grants[-1][1] != grant:
            self.grants.append((round(get_sim_time("ns")), grant))
        if grant == 0b11:
            self.arbiter_errors.append(f"both grants at {get_sim_time('ns'):.0f} ns")
        elif grant and sel != (grant >> 1):
            self.arbiter_errors.append(f"grant {grant:#04b} with sel {sel} at {get_sim_time('ns'):.0f} ns")

    async def _watch_shared(self):
        d = self.dut
        while True:
            await First(ValueChange(d.sel), ValueChange(d.refoff), ValueChange(d.rstref), ValueChange(d.grant))
            await ReadOnly()              # every pin changed on this edge settled (refoff with rstref)
            self._shared()

    async def _watch_acq(self, lane, acq_run):
        d = self.dut
        while True:
            await RisingEdge(acq_run)
            state = (int(d.refoff.value), int(d.rstref.value), int(d.u_logic.ready.value), int(d.sel.value))
            if state != (0, 0, 1, INDEX[lane]):
                self.loop_errors.append(f"lane {lane}'s acquisition started at {get_sim_time('ns'):.0f} ns with "
                                        f"refoff, rstref, ready, sel {state}")

    def final_check(self):
        check(not self.loop_errors, "; ".join(self.loop_errors[:3]))

    def check_loop_off(self, figures, tag=""):
        """The shared loop off (both lanes handed over): refoff and rstref high at the pins and in the model;
        the time the model's div40 was on, a figure."""
        d = self.dut
        off, rst = int(d.refoff.value), int(d.rstref.value)
        check((off, rst) == (1, 1) and self.model.refoff and self.model.rstref,
              f"the shared loop not off{tag}: refoff {off}, rstref {rst}")
        now = self.model.t
        figures[f"div40_on_us{tag}"] = round(self.model.ref.on_s(now) * 1e6, 3)
        figures[f"div40_on_share{tag}"] = round(self.model.ref.on_s(now) / now, 4) if now > 0 else 0.0

    # ---- the register bus, one transaction at a time
    async def write(self, lane, addr, data):
        async with self.bus:
            await bus_write(self.dut, addr, data, lane)

    async def read(self, lane, addr):
        async with self.bus:
            return await bus_read(self.dut, addr, lane)

    # ---- checks
    def check_arbiter(self):
        check(not self.arbiter_errors, "the arbiter: " + "; ".join(self.arbiter_errors[:3]))

    def served(self):
        """The lanes in the order they held the loop."""
        return ["ab"[g >> 1] for _, g in self.grants if g in (0b01, 0b10)]

    async def wait_states(self, want, max_cycles, step=256):
        """Poll both lanes' STATUS until each is in its state of want ({lane: (states)}); at most max_cycles.
        Returns {lane: state}."""
        waited = 0
        while waited <= max_cycles:
            got = {k: await self.ports[k].state() for k in want}
            if all(got[k] in want[k] for k in want):
                return got
            await ClockCycles(self.dut.clk, step)
            waited += step + 4
        flags = {k: flag_text(await self.ports[k].read(FLAGS)) for k in want}
        raise CaseFailure(f"lanes not in {want} after {max_cycles} cycles: states {got}, flags {flags}")


async def in_data(port, figures):
    """A lane that has reached DATA: its flags clear but the PRBS checker's (cleared here: it may sync and
    lose sync on the words of a loop still pulling in), lock detect and en high."""
    flags = await port.read(FLAGS)
    check(flags & ~(F_PRBSERR | F_RESYNC) == 0, f"lane {port.name} reached data with flags {flag_text(flags)}")
    await port.write(FLAGS, F_PRBSERR | F_RESYNC)
    status = await port.read(STATUS)
    check(status >> 4 & 1 and status >> 7 & 1, f"lane {port.name} in data without lock or en: status {status:#x}")


async def both_up(rig, figures, probe=False):
    """Start both lanes at once and wait for both in data: each lane's codes and words checked, the loop
    served lane a, then lane b, and off once both are in data. probe: STATUS2 read while the loop powers up
    for lane a, with lane b's request come meanwhile (both asking, the loop not yet up, no grant)."""
    t0 = get_sim_time("ns")
    d = rig.dut
    for k in LANES:
        await rig.ports[k].write(CTRL, START)
    if probe:
        waited = 0
        while int(d.refoff.value) == 1:
            check(waited < 600, f"the shared loop not asked for {waited} cycles after the starts")
            await RisingEdge(d.clk)
            waited += 1
        await ClockCycles(d.clk, 3)          # lane b's request, two cycles after lane a's
        status2 = await rig.read(SLICE_REGS, STATUS2)
        figures["status2_powering"] = hex(status2)
        # [0] [1] grants, [3] rstref, [4] [5] requests, [6] refoff, [7] ready
        check(status2 & 3 == 0 and status2 >> 3 & 1 and status2 >> 4 & 3 == 3 and not status2 >> 6 & 1
              and not status2 >> 7 & 1, f"while the loop powers up for lane a: STATUS2 {status2:#x}, not both "
              "asking, refoff low, rstref high, not ready, no grant")
    await rig.wait_states({k: (S_DATA,) for k in LANES}, rig.case.get("bring_up_cycles", 190000), step=512)
    figures["bring_up_us"] = round((get_sim_time("ns") - t0) / 1e3, 2)
    for k in LANES:
        port = rig.ports[k]
        await in_data(port, figures)
        trim, code, icp = await port.codes()
        figures.update({f"{name}_{k}": v for name, v in port.check_codes(trim, code, icp).items()})
    check(rig.served()[:2] == ["a", "b"], f"the loop served {rig.served()}, not lane a and then lane b")
    for k in LANES:
        await rig.ports[k].data_check(figures, rig.case.get("words", 1000), f"_{k}")
    rig.check_arbiter()
    rig.check_loop_off(figures, "_both_data")
    status2 = await rig.read(SLICE_REGS, STATUS2)
    check(status2 >> 6 & 1 and status2 >> 3 & 1 and not status2 >> 7 & 1 and status2 & 3 == 0,
          f"both lanes in data: STATUS2 {status2:#x}, not refoff and rstref high, no grant")


async def slice_cold(rig, figures):
    await both_up(rig, figures, probe=True)
    check(int(rig.dut.refused.value) == 0, f"refusals flagged in a clean bring-up: {int(rig.dut.refused.value):#x}")
    figures["served"] = "".join(rig.served())


async def slice_one_fails(rig, figures):
    """Lane a's acquisition can't succeed (its VCO never reaches 5 GHz): it times out to FAIL with its
    flags and never raises en, while lane b, waiting for the loop, gets it after and comes up to data."""
    a, b = rig.ports["a"], rig.ports["b"]
    check(a.params.vco.f_code(CENTRE_CODES - 1) < 5e9, "lane a's set reaches 5 GHz: not a failing lane")
    for k in LANES:
        await rig.ports[k].write(CTRL, START)
    got = await rig.wait_states({"a": (S_FAIL,), "b": (S_DATA,)}, rig.case.get("bring_up_cycles", 230000), step=512)
    figures["states"] = got
    flags = await a.read(FLAGS)
    figures["flags_a"] = flag_text(flags)
    check(flags & F_ACQ and flags & F_ACQNB, f"lane a: flags {flag_text(flags)}: no acquisition time-out or no-crossing flag")
    check(not flags & (F_CAL | F_LOCK | F_PWR), f"lane a: flags {flag_text(flags)}")
    check(not a.en_seen, "lane a raised en after a failed acquisition")
    check(rig.served()[:2] == ["a", "b"], f"the loop served {rig.served()}, not lane a and then lane b")
    await in_data(b, figures)
    trim, code, icp = await b.codes()
    figures.update({f"{name}_b": v for name, v in b.check_codes(trim, code, icp).items()})
    await b.data_check(figures, rig.case.get("words", 1000), "_b")
    check(await a.state() == S_FAIL, "lane a left FAIL without a start")
    rig.check_arbiter()
    rig.check_loop_off(figures, "_end")
    figures["served"] = "".join(rig.served())


async def slice_reacquire(rig, figures):
    """Both lanes in data; lane a loses lock and is acquired again through the shared loop while lane b
    carries data (its words counted across the whole of it); the refusals while lane a holds the loop."""
    await both_up(rig, figures)
    a, b = rig.ports["a"], rig.ports["b"]
    d = rig.dut
    # lane b's counters from here to the end of lane a's re-acquisition
    ctrl = await b.read(CTRL)
    await b.write(CTRL, ctrl | 1 << 6)         # PRBS counters clear
    wrong_b0 = b.lane.wrong_bits
    await ClockCycles(d.clk, 16)
    # lane a's VCO stepped beyond its hold range until its logic drops en
    high = a.lane.hold_range()[1]
    a.lane.df = 3 * high
    waited = 0
    while int(a.pin("en").value) == 1:
        check(waited < 4 * LOCK_WIN + 2048, f"lane a: a {3 * high / 1e6:+.0f} MHz step: en kept {waited} cycles")
        await ClockCycles(d.clk, 16)
        waited += 16
    a.lane.df = 0.0
    figures["loss_detect_cycles_a"] = waited
    # lane a back in acquisition: wait until it holds the loop, then the bad inputs
    waited = 0
    while not int(d.grant.value) & 1:
        check(waited < 4096, f"lane a did not get the shared loop within {waited} cycles of losing lock")
        await ClockCycles(d.clk, 8)
        waited += 8
    figures["grant_after_loss_cycles"] = waited
    check(await a.state() == S_ACQ, f"lane a holds the loop in state {await a.state()}, not acquisition")
    before_a = await a.read(CODE_OVR)
    await a.write(CODE_OVR, before_a ^ 0x55)
    check(await a.read(CODE_OVR) == before_a, "a code written for lane a while it held the shared loop was taken")
    flags2 = await rig.read(SLICE_REGS, FLAGS2)
    check(flags2 == R_CODE_A, f"after the refused code for lane a: FLAGS2 {flags2:#x}, not {R_CODE_A:#x}")
    await rig.write(NO_LANE, CODE_OVR, 0x11)
    check(await rig.read(NO_LANE, CODE_OVR) == 0, "lane index 3 read non-zero")
    flags2 = await rig.read(SLICE_REGS, FLAGS2)
    check(flags2 == R_CODE_A | R_NOLANE, f"after the access at lane index 3: FLAGS2 {flags2:#x}")
    check(int(d.refused.value) == flags2, f"the refused pins {int(d.refused.value):#x} against FLAGS2 {flags2:#x}")
    await b.write(CODE_OVR, 0x11)               # lane b holds no loop: taken (its override is off)
    check(await b.read(CODE_OVR) == 0x11, "a code written for lane b, which did not hold the loop, was refused")
    check(await rig.read(SLICE_REGS, FLAGS2) == R_CODE_A | R_NOLANE, "lane b's code write set a refusal")
    await rig.write(SLICE_REGS, FLAGS2, R_CODE_A | R_NOLANE)
    check(await rig.read(SLICE_REGS, FLAGS2) == 0, "writing 1 did not clear FLAGS2")
    check(await rig.read(SLICE_REGS, ID2) == 0xBE72, "the slice's ID register")
    figures["refusals"] = "code for lane a under acquisition, lane index 3"
    # lane a back to data, lane b in data throughout
    waited = 0
    while await a.state() != S_DATA:
        check(await b.state() == S_DATA and int(b.pin("en").value) == 1,
              "lane b left data while lane a was acquired again")
        check(waited < rig.case.get("reacquire_cycles", 70000), f"lane a not back in data after {waited} cycles")
        await ClockCycles(d.clk, 256)
        waited += 260
    figures["reacquire_cycles_a"] = waited
    flags = await a.read(FLAGS)
    check(flags & F_LOST and not flags & (F_ACQ | F_LOCK | F_CAL | F_PWR), f"lane a after re-acquisition: flags {flag_text(flags)}")
    await a.write(FLAGS, ALL_FLAGS)
    trim, code, icp = await a.codes()
    figures.update({f"{name}_a_after": v for name, v in a.check_codes(trim, code, icp).items()})
    await a.data_check(figures, 500, "_a_after")
    # lane b: its checker across the whole of it, its model's bits and its lost count
    errors = await b.read32(0x0E)
    words = await b.read32(0x10)
    resyncs = await b.read(0x12)
    figures.update(prbs_words_b_across=words, prbs_errors_b_across=errors)
    check(words > 0 and errors == 0 and resyncs == 0, f"lane b across lane a's re-acquisition: {errors} errors, "
          f"{resyncs} resyncs in {words} words")
    check(b.lane.wrong_bits == wrong_b0, f"lane b's model made {b.lane.wrong_bits - wrong_b0} bits wrong")
    check(await b.read(LOSTCOUNT) == 0, "lane b lost lock")
    check(rig.served()[:3] == ["a", "b", "a"], f"the loop served {rig.served()}")
    rig.check_arbiter()
    rig.check_loop_off(figures, "_end")
    figures["served"] = "".join(rig.served())


async def slice_both_ask(rig, figures):
    """Both lanes asking at once, twice: served in turn, never both, the one not served last first."""
    d = rig.dut
    a = rig.ports["a"]

    async def start_both(tag, first):
        await rig.write(SLICE_REGS, START2, 0b11)
        await ClockCycles(d.clk, BOTH_ASK_CYCLES)
        status2 = await rig.read(SLICE_REGS, STATUS2)
        figures[f"status2_{tag}"] = status2
        check(status2 >> 4 & 3 == 3, f"{tag}: both lanes started at once, not both asking: STATUS2 {status2:#x}")
        check(status2 & 3 == 1 << INDEX[first], f"{tag}: STATUS2 {status2:#x}, not lane {first}'s grant alone")
        await rig.wait_states({k: (S_DATA,) for k in LANES}, rig.case.get("bring_up_cycles", 190000), step=512)
        for k in LANES:
            port = rig.ports[k]
            await in_data(port, figures)
            trim, code, icp = await port.codes()
            figures.update({f"{name}_{k}_{tag}": v for name, v in port.check_codes(trim, code, icp).items()})

    await start_both("first", "a")
    check(rig.served() == ["a", "b"], f"the loop served {rig.served()}, not lane a and then lane b")
    # lane a alone again: it is then the lane served last
    await a.write(CTRL, START)
    await rig.wait_states({"a": (S_DATA,)}, rig.case.get("reacquire_cycles", 110000), step=512)
    await in_data(a, figures)
    check(rig.served() == ["a", "b", "a"], f"the loop served {rig.served()}")
    await start_both("second", "b")
    check(rig.served() == ["a", "b", "a", "b", "a"], f"the loop served {rig.served()}, not lane b and then lane a "
          "after lane a was served last")
    for k in LANES:
        await rig.ports[k].data_check(figures, rig.case.get("words", 1000), f"_{k}")
        flags = await rig.ports[k].read(FLAGS)
        check(not flags & F_GRANT, f"lane {k}: a grant it did not ask for (FLAGS {flags:#x})")
    check(int(d.refused.value) == 0, f"refusals flagged: {int(d.refused.value):#x}")
    rig.check_arbiter()
    figures["served"] = "".join(rig.served())


KINDS = {"slice_cold": slice_cold, "slice_one_fails": slice_one_fails, "slice_reacquire": slice_reacquire,
         "slice_both_ask": slice_both_ask}


add_tests(globals(), KINDS, SliceRig)
