"""The logic bench's cases: a cocotb test module, run inside Icarus Verilog by beryl.logic.logicsim.

Each case drives the real RTL (rtl/, top beryl_logic, in the wrapper that beryl.logic.logicsim writes)
through its register bus (its checks read the lane pins too), with the lane's analog side from
beryl.logic.analog on the pins, and checks itself. It writes one line of JSON per case to the results file (name, passed, message, figures);
a case that raises, times out or never ends writes no line and beryl.logic.logicsim counts it failed.

The job comes from the file named by $BERYL_LOGIC_JOB: {"results": path, "cases": [{"name", "kind",
"params": path, "seed", "ppm", "max_cycles", and options: "trace" (a file for the model's state
every 20 ns), "half", "dead_vco", "words", "steps", ...}]}. kind is one of
cold_start, cal_fail, acq_fail, lock_loss, idle_wake, wake_fallback, prbs_inject, registers,
code_refused, ref_held, mode_refused (KINDS below). Every
wait is bounded by a count of clock cycles, and each case by max_cycles (cocotb's time-out, in
simulated time).
"""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.simtime import get_sim_time

from beryl.logic.analog import F_TARGET, AnalogError, AnalogLane
from beryl.model.icp import PULL_IN_CODE, icp_code
from beryl.model.params import CENTRE_BITS, CENTRE_CODES, load

PERIOD_PS = 8000
LOCK_WIN = 2048          # beryl_logic's lock detect window (the top's parameter), cycles
ACQ_WIN = 2048           # frequency acquisition's window in its search, cycles
ACQ_WIN_FINE = 8192      # and in its last choice (beryl_logic's ACQ_WIN_FINE)
# the centring residual that acquisition may leave: the VCO's free-running frequency at the code chosen
# at most this far from 5 GHz (half the DAC's largest step, 7.9 MHz at fast, and the last choice's error)
RESIDUAL_MAX_HZ = 5e6
WAKE_SETTLE = 64         # beryl_logic's wake settling and the wake path's fallback time-out, cycles
WAKE_TIMEOUT = 1024
# the specification's stretch row: wake from idle to clean data within 2 us (the model's figure), in
# cycles of the 125 MHz clock; the idle and wake cases hold WAKECYCLES to it
WAKE_BOUND_CYCLES = 250
# the reference loop's power-up (beryl_refpwr at beryl_logic's defaults): rstref REF_WAKE cycles after refoff
# falls, the grant (ready) REF_RUN cycles after rstref
REF_WAKE = 8
REF_RUN = 8

# register addresses (rtl/beryl_regs.sv)
ID, CTRL, STATUS, FLAGS = 0x00, 0x01, 0x02, 0x03
TRIM, TRIM_OVR, CODE, CODE_OVR, ICP, ICP_OVR = 0x04, 0x05, 0x06, 0x07, 0x08, 0x09
LOSTCOUNT, SLIPS, ACQDEFICIT, WAKECYCLES = 0x0A, 0x0B, 0x0C, 0x0D
PRBSERR_LO, PRBSERR_HI, PRBSWORD_LO, PRBSWORD_HI, PRBSRESYNC, SCRATCH = 0x0E, 0x0F, 0x10, 0x11, 0x12, 0x13
WAKESLIPS = 0x14
# CTRL bits
START, HALF, IDLE, OVR_TRIM, OVR_CODE, OVR_ICP, PRBS_CLEAR = (1 << b for b in range(7))
# FLAGS bits
(F_PWR, F_CAL, F_ACQ, F_LOCK, F_WAKE, F_LOST, F_CALNB, F_ACQNB, F_PRBSERR, F_RESYNC,
 F_CODEREF, F_GRANT, F_MODEREF) = (1 << b for b in range(13))
FLAG_NAMES = ("pwr_timeout", "cal_timeout", "acq_timeout", "lock_timeout", "wake_timeout", "lock_lost",
              "cal_nobracket", "acq_nobracket", "prbs_errors", "prbs_resync", "code_refused", "grant_stray",
              "mode_refused")
ALL_FLAGS = (1 << len(FLAG_NAMES)) - 1
# sequencer states (rtl/beryl_seq.sv)
S_OFF, S_PWRUP, S_PFDWAIT, S_CAL, S_ACQ, S_LOCK, S_DATA, S_IDLE, S_WAKE, S_WAKELOCK, S_FAIL = range(11)


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def flag_text(flags):
    return ",".join(n for b, n in enumerate(FLAG_NAMES) if flags >> b & 1) or "none"


# the lane's pins that the logic drives and the analog side reads (each lane's, in the two-lane slice too),
# and the single lane's reference loop's (its div40's power and reset; the slice's shared loop has its own)
LANE_PINS = ("trim", "code", "icp", "en", "rstdiv", "idle", "half")
REF_PINS = ("refoff", "rstref")


async def power_on(dut, zeros):
    """rst_n low and the inputs named in zeros at 0, the clock started; rst_n released after 4 cycles, 2 more
    cycles waited. Returns the clock's first rising edge in ps, from which the model's time is counted (the
    reference's edges are ref_offset after the clock's)."""
    dut.rst_n.value = 0
    for name in zeros:
        getattr(dut, name).value = 0
    t0_ps = round(get_sim_time("ps"))
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=True)
    await ClockCycles(dut.clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    return t0_ps


async def drive_model(dut, model, t0_ps, what, after=None):
    """The analog model on the DUT's pins, for good: advanced from one of its events to the next, each output
    change written to the pin of its name; after(model), when given, after each step. what names the model
    in the error raised when it makes no progress."""
    now = round(get_sim_time("ps")) - t0_ps
    model.advance_to(now * 1e-12)
    stalls = 0
    while True:
        t_ps = math.ceil(model.next_event() * 1e12)
        if t_ps > now:
            await Timer(t_ps - now, unit="ps")
            now = t_ps
            stalls = 0
        else:
            stalls += 1
            if stalls > 1000:
                raise RuntimeError(f"{what} makes no progress at {now} ps")
        for name, value in model.advance_to(now * 1e-12):
            getattr(dut, name).value = value
        if after is not None:
            after(model)


async def bus_write(dut, addr, data, lane=None):
    """One register write, set up on a falling clock edge and held for one cycle; lane: reg_lane (the
    two-lane slice's bus), none on the single lane's."""
    await FallingEdge(dut.clk)
    if lane is not None:
        dut.reg_lane.value = lane
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def bus_read(dut, addr, lane=None):
    """One register read, as bus_write: the data one cycle after the address."""
    await FallingEdge(dut.clk)
    if lane is not None:
        dut.reg_lane.value = lane
    dut.reg_addr.value = addr
    dut.reg_re.value = 1
    await FallingEdge(dut.clk)
    dut.reg_re.value = 0
    return int(dut.reg_rdata.value)


class Rig:
    """The DUT with its clock, its register bus, and the analog lane on its pins. params and lane: a lane's
    parameter set and model given (the two-lane slice's LanePort, one lane of its Slice), not made here."""

    pins = LANE_PINS + REF_PINS

    def __init__(self, dut, case, trace=None, params=None, lane=None):
        self.dut = dut
        self.case = case
        self.params = load(case["params"]) if params is None else params
        self.lane = (AnalogLane(self.params, seed=case.get("seed", 1), ppm=case.get("ppm", 0.0)) if lane is None
                     else lane)
        self.trace = trace
        self.next_trace = 0.0
        self.calclk_edges = 0
        self.en_seen = False
        self.code_changes = 0
        self.trim_changes = 0
        self.stopped = False
        self.ref_events = []             # [(time ns, refoff, rstref)] every change of the loop's pins
        self.acq_starts = []             # [time ns] every rise of acquisition's enable
        self.loop_errors = []            # acquisition run while the loop was not up

    def pin(self, name):
        """The DUT's pin of that name for this lane."""
        return getattr(self.dut, name)

    async def start(self):
        d = self.dut
        self.t0_ps = await power_on(d, ("reg_addr", "reg_wdata", "reg_we", "reg_re", "cmp", "up", "dn", "clk250", "q"))
        self._pins()
        cocotb.start_soon(drive_model(d, self.lane, self.t0_ps, "the analog model",
                                      self._trace if self.trace is not None else None))
        cocotb.start_soon(self._watch_pins())
        cocotb.start_soon(self._comparator())
        cocotb.start_soon(self._watch_acq(d.u_logic.u_lane.acq_run))

    # ---- the reference loop's power: where acquisition runs, the loop is up
    async def _watch_acq(self, acq_run):
        """Each rise of acquisition's enable (the lane's beryl_lanectl): the loop's pins must then show it
        up (refoff and rstref low, rstref fallen at least REF_RUN cycles before)."""
        while True:
            await RisingEdge(acq_run)
            now = get_sim_time("ns")
            self.acq_starts.append(round(now))
            off, rst = self.ref_state()
            fell = [t for t, o, r in self.ref_events if not r]
            if off or rst or not fell or now - fell[-1] < REF_RUN * PERIOD_PS / 1e3 - 1:
                self.loop_errors.append(f"acquisition started at {now:.0f} ns with refoff {off}, rstref {rst}")

    def ref_state(self):
        return int(self.pin("refoff").value), int(self.pin("rstref").value)

    def final_check(self):
        check(not self.loop_errors, "; ".join(self.loop_errors[:3]))

    def check_loop_off(self, figures, tag=""):
        """The reference loop off: refoff and rstref high at the pins and in the model (no fdiv edge); the
        time the model's div40 was on so far, a figure."""
        off, rst = self.ref_state()
        check(off == 1 and rst == 1, f"the reference loop not off{tag}: refoff {off}, rstref {rst}")
        check(self.lane.refoff == 1 and self.lane.rstref == 1, "the model's div40 not off")
        now = self.lane.t
        figures[f"div40_on_us{tag}"] = round(self.lane.ref.on_s(now) * 1e6, 3)
        figures[f"div40_on_share{tag}"] = round(self.lane.ref.on_s(now) / now, 4) if now > 0 else 0.0

    def power_ups(self):
        """[(refoff's fall, rstref's fall) ns] of each power-up of the loop so far (rstref None if it never
        fell before refoff rose again)."""
        out, prev = [], (1, 1)
        for t, off, rst in self.ref_events:
            if prev[0] == 1 and off == 0:
                out.append([t, None])
            if prev[1] == 1 and rst == 0 and out:
                out[-1][1] = t
            prev = (off, rst)
        return [tuple(x) for x in out]

    # ---- the analog side
    def _pins(self):
        values = {name: int(self.pin(name).value) for name in self.pins}
        if self.case.get("dead_vco"):
            values["idle"] = 1          # the registers case: a lane whose VCO never runs
        if values["code"] != self.lane.code:
            self.code_changes += 1
        if values["trim"] != self.lane.trim:
            self.trim_changes += 1
        self.en_seen |= bool(values["en"])
        if "refoff" in values:
            now = (values["refoff"], values["rstref"])
            if not self.ref_events or self.ref_events[-1][1:] != now:
                self.ref_events.append((round(get_sim_time("ns")), *now))
        self.lane.set_inputs(at=(get_sim_time("ps") - self.t0_ps) * 1e-12, **values)

    async def _watch_pins(self):
        signals = [self.pin(name) for name in self.pins]
        while True:
            await First(*(ValueChange(s) for s in signals))
            await ReadOnly()              # every pin changed on this edge settled (refoff with rstref)
            self._pins()

    async def _comparator(self):
        while True:
            await RisingEdge(self.pin("calclk"))
            self.calclk_edges += 1
            decision = self.lane.decide(int(self.pin("trim").value))
            cocotb.start_soon(self._cmp_after(decision))

    async def _cmp_after(self, decision):
        await Timer(max(1, round(self.lane.timing.cmp_delay * 1e12)), unit="ps")
        self.pin("cmp").value = decision

    def _trace(self, lane):
        """The model's state every 20 ns, for the case's trace file."""
        if lane.t >= self.next_trace:
            self.next_trace = lane.t + 20e-9
            self.trace.append((lane.t, lane.trim, lane.code, int(lane.en), int(self.dut.locked.value),
                               lane.f, lane.phase_ui(), lane.v, lane.vlp))

    # ---- the register bus
    async def write(self, addr, data):
        await bus_write(self.dut, addr, data)

    async def read(self, addr):
        return await bus_read(self.dut, addr)

    async def read32(self, lo):
        low = await self.read(lo)
        return low | (await self.read(lo + 1)) << 16

    async def state(self):
        return (await self.read(STATUS)) & 0xF

    async def wait_state(self, states, max_cycles, step=256):
        """Poll STATUS until the sequencer is in one of states; at most max_cycles."""
        waited = 0
        while waited <= max_cycles:
            s = await self.state()
            if s in states:
                return s, waited
            await ClockCycles(self.dut.clk, step)
            waited += step + 2
        flags = await self.read(FLAGS)
        raise CaseFailure(f"sequencer not in {states} after {max_cycles} cycles: state {s}, flags {flag_text(flags)}")

    async def prbs_window(self, words, max_cycles):
        """Clear the PRBS counters, wait until at least `words` 80-bit words were checked, and
        return (errors, words, resyncs, in sync) read through the registers, and the model's own
        wrong bits over the same time."""
        ctrl = await self.read(CTRL)
        wrong0 = self.lane.wrong_bits
        await self.write(CTRL, ctrl | PRBS_CLEAR)
        await ClockCycles(self.dut.clk, 16)
        waited = 0
        counted = 0
        while waited <= max_cycles:
            counted = await self.read32(PRBSWORD_LO)
            if counted >= words:
                break
            await ClockCycles(self.dut.clk, 256)
            waited += 260
        errors = await self.read32(PRBSERR_LO)
        resyncs = await self.read(PRBSRESYNC)
        in_sync = (await self.read(STATUS)) >> 8 & 1
        check(counted >= words, f"the PRBS checker counted {counted} words in {max_cycles} cycles, not {words}")
        return errors, counted, resyncs, in_sync, self.lane.wrong_bits - wrong0

    async def codes(self):
        return await self.read(TRIM), await self.read(CODE), await self.read(ICP)

    def check_codes(self, trim, code, icp, half=False):
        """The codes the logic settled on against the model's own best: the trim code the model's
        comparator gives; the centring code's residual, its free-running frequency by f_code less
        5 GHz, at most RESIDUAL_MAX_HZ (5 MHz), and the code nearest 5 GHz or one whose distance from
        5 GHz is within the last choice's resolution (2 counts of its long window: 2 / 8192 of 5 GHz,
        1.2 MHz) of the best's; the pump code by beryl.model.icp.icp_code."""
        lane, vco = self.lane, self.params.vco
        best_trim, best_code = lane.best_trim(), lane.best_code()
        check(trim == best_trim, f"trim code {trim}, the model's comparator gives {best_trim}")
        resolution = 2 * F_TARGET / ACQ_WIN_FINE
        residual = vco.f_code(code) - F_TARGET
        err = abs(residual)
        best = abs(vco.f_code(best_code) - F_TARGET)
        check(err <= RESIDUAL_MAX_HZ, f"centring code {code} leaves the VCO {residual / 1e6:+.2f} MHz from 5 GHz, "
              f"beyond {RESIDUAL_MAX_HZ / 1e6:.0f} MHz")
        check(code == best_code or err - best <= resolution,
              f"centring code {code} ({vco.f_code(code) / 1e6:.2f} MHz), the nearest 5 GHz is {best_code} "
              f"({vco.f_code(best_code) / 1e6:.2f} MHz)")
        want = icp_code(code, half)
        check(icp == want, f"pump code {icp} at centring code {code}, the rule gives {want}")
        return {"trim": trim, "code": code, "icp": icp, "best_trim": best_trim, "best_code": best_code,
                "f_code_mhz": vco.f_code(code) / 1e6, "residual_mhz": round(residual / 1e6, 3),
                "best_residual_mhz": round((vco.f_code(best_code) - F_TARGET) / 1e6, 3)}

    async def bring_up(self, figures, max_cycles, ctrl=0):
        """Start the sequencer and wait for data; check the flags (but the PRBS checker's, which
        may sync and lose sync on the words of a loop still pulling in: they are cleared here) and
        lock."""
        await self.write(CTRL, ctrl | START)
        t0 = get_sim_time("ns")
        s, waited = await self.wait_state((S_DATA, S_FAIL), max_cycles)
        flags = await self.read(FLAGS)
        check(s == S_DATA, f"bring-up ended in state {s}, flags {flag_text(flags)}")
        check(flags & ~(F_PRBSERR | F_RESYNC) == 0, f"bring-up reached data with flags {flag_text(flags)}")
        await self.write(FLAGS, F_PRBSERR | F_RESYNC)
        status = await self.read(STATUS)
        check(status >> 4 & 1 and status >> 7 & 1, f"in data without lock or en: status {status:#x}")
        figures["bring_up_us"] = round((get_sim_time("ns") - t0) / 1e3, 2)
        self.check_loop_off(figures, "_at_data")
        return status

    async def data_check(self, figures, words, tag=""):
        errors, counted, resyncs, in_sync, wrong = await self.prbs_window(words, max_cycles=words * 2 + 4096)
        figures[f"prbs_words{tag}"] = counted
        figures[f"prbs_bits{tag}"] = counted * 80
        figures[f"prbs_errors{tag}"] = errors
        check(in_sync == 1, "the PRBS checker is not in sync")
        check(errors == 0 and resyncs == 0, f"PRBS: {errors} errors, {resyncs} resyncs in {counted} words")
        check(wrong == 0, f"the model made {wrong} bits wrong (phase outside the eye) in the window")


# ---- the cases
async def cold_start(rig, figures):
    """Reset to locked data: the codes against the model's best, then a window of clean words.
    With half, in the 5 Gb/s mode (the pump code by the rule's half-speed column)."""
    half = bool(rig.case.get("half"))
    check(rig.lane.has_mode(half), "the parameter set's detector of this mode was not measured (none in the set)")
    await rig.bring_up(figures, rig.case.get("bring_up_cycles", 90000), ctrl=HALF if half else 0)
    check(int(rig.dut.half.value) == half and rig.lane.half == half, "the half pin does not follow the mode")
    trim, code, icp = await rig.codes()
    figures.update(rig.check_codes(trim, code, icp, half))
    figures["acq_deficit"] = await rig.read(ACQDEFICIT)
    await rig.data_check(figures, rig.case.get("words", 2000))
    figures["phase_ui"] = round(rig.lane.phase_ui(), 4)
    figures["f_vco_mhz"] = round(rig.lane.f / 1e6, 3)


async def cal_fail(rig, figures):
    """Calibration can't succeed (the precision resistor out of the trim range): the sequencer
    retries until its time-out, flags it, and never raises en."""
    check(rig.lane.best_trim() is None, "this parameter set has a trim crossing: not a failing calibration")
    await rig.write(CTRL, START)
    s, waited = await rig.wait_state((S_FAIL, S_DATA, S_LOCK), rig.case.get("bring_up_cycles", 8000), step=64)
    flags = await rig.read(FLAGS)
    figures["flags"] = flag_text(flags)
    figures["decisions"] = rig.calclk_edges
    check(s == S_FAIL, f"ended in state {s}, not FAIL")
    check(flags & F_CAL and flags & F_CALNB, f"flags {flag_text(flags)}: no calibration time-out or no-crossing flag")
    check(not flags & (F_ACQ | F_LOCK), f"flags {flag_text(flags)}: the sequencer went past calibration")
    check(rig.calclk_edges > 21, f"{rig.calclk_edges} comparator decisions: the calibration did not retry")
    await ClockCycles(rig.dut.clk, 512)
    check(not rig.en_seen, "en rose: the sequencer handed over after a failed calibration")
    check(await rig.state() == S_FAIL, "left FAIL without a start")


async def acq_fail(rig, figures):
    """Acquisition can't succeed (no code reaches 5 GHz): flagged, no handover."""
    vco = rig.params.vco
    check(vco.f_code(CENTRE_CODES - 1) < F_TARGET, "this parameter set reaches 5 GHz: not a failing acquisition")
    await rig.write(CTRL, START)
    s, waited = await rig.wait_state((S_FAIL, S_DATA, S_LOCK), rig.case.get("bring_up_cycles", 90000), step=512)
    flags = await rig.read(FLAGS)
    figures["flags"] = flag_text(flags)
    check(s == S_FAIL, f"ended in state {s}, not FAIL")
    check(flags & F_ACQ and flags & F_ACQNB, f"flags {flag_text(flags)}: no acquisition time-out or no-crossing flag")
    check(not flags & (F_CAL | F_LOCK), f"flags {flag_text(flags)}")
    await ClockCycles(rig.dut.clk, 512)
    check(not rig.en_seen, "en rose: the sequencer handed over after a failed acquisition")


async def lock_loss(rig, figures):
    """Loss of lock and re-acquisition: a step of the VCO's frequency beyond the loop's hold range
    (up, then down), held until the logic drops en, then removed."""
    lane = rig.lane
    await rig.bring_up(figures, rig.case.get("bring_up_cycles", 90000))
    await rig.data_check(figures, 500, "_before")
    low, high = lane.hold_range()
    for n, step in enumerate(rig.case.get("steps", [3 * high, 3 * low])):
        tag = "up" if step > 0 else "down"
        lane.df = step
        waited = 0
        while int(rig.dut.en.value) == 1:
            check(waited < 4 * LOCK_WIN + 2048, f"a {step / 1e6:+.0f} MHz step: the logic kept en for {waited} cycles")
            await ClockCycles(rig.dut.clk, 16)
            waited += 16
        lane.df = 0.0
        figures[f"loss_detect_cycles_{tag}"] = waited
        s, _ = await rig.wait_state((S_DATA, S_FAIL), rig.case.get("reacquire_cycles", 70000))
        flags = await rig.read(FLAGS)
        check(s == S_DATA, f"after the {tag} step: state {s}, flags {flag_text(flags)}")
        check(flags & F_LOST, f"after the {tag} step: no lock-lost flag ({flag_text(flags)})")
        check(not flags & (F_ACQ | F_LOCK | F_CAL | F_PWR), f"after the {tag} step: flags {flag_text(flags)}")
        lost = await rig.read(LOSTCOUNT)
        check(lost == n + 1, f"lost count {lost} after {n + 1} losses")
        await rig.write(FLAGS, ALL_FLAGS)
        trim, code, icp = await rig.codes()
        figures.update({f"{k}_{tag}": v for k, v in rig.check_codes(trim, code, icp).items()})
        await rig.data_check(figures, rig.case.get("words", 1000), f"_{tag}")
        rig.check_loop_off(figures, f"_{tag}")
    figures["step_mhz"] = [round(s / 1e6, 1) for s in rig.case.get("steps", [3 * high, 3 * low])]
    power_up_figures(rig, figures, 3)


def power_up_figures(rig, figures, count, cut=0):
    """The loop's power-ups so far (count of them: the cold start's and each re-acquisition's, cut of them
    cut short by a restart before rstref fell): each other with rstref REF_WAKE cycles after refoff, and
    acquisition's enable REF_RUN cycles after rstref (one more: it is registered from the grant) or later
    (a power-up that served PFDWAIT and calibration first)."""
    ups = rig.power_ups()
    check(len(ups) == count, f"{len(ups)} power-ups of the reference loop, not {count}: {ups}")
    check(sum(rst is None for _, rst in ups) == cut, f"the power-ups {ups}: not {cut} of them cut short")
    waits, runs = [], []
    for off, rst in ups:
        if rst is None:
            continue
        waits.append(rst - off)
        later = [a - rst for a in rig.acq_starts if a >= rst]
        runs.append(later[0] if later else None)
    check(all(w == REF_WAKE * PERIOD_PS // 1000 for w in waits), f"rstref fell {waits} ns after refoff, "
          f"not {REF_WAKE} cycles")
    figures["ref_wake_ns"] = waits
    figures["acq_after_rstref_ns"] = runs


async def go_idle(rig, figures):
    """Bring-up to data, a window of clean words, then idle: checks the pins and the codes in idle.
    Returns the codes and the counters that a wake must leave alone."""
    lane = rig.lane
    await rig.bring_up(figures, rig.case.get("bring_up_cycles", 90000))
    await rig.data_check(figures, 500, "_before")
    before = await rig.codes()
    kept = (before, rig.calclk_edges, rig.code_changes, rig.trim_changes)
    await rig.write(CTRL, IDLE)
    await ClockCycles(rig.dut.clk, rig.case.get("idle_cycles", 2000))
    s = await rig.state()
    check(s == S_IDLE, f"state {s} after the idle request, not IDLE")
    check(int(rig.dut.idle.value) == 1 and int(rig.dut.en.value) == 0 and int(rig.dut.rstdiv.value) == 1,
          "in IDLE the idle pin is not high, or en is not low, or the dividers are not held")
    check(lane.f == 0.0, "the model's VCO runs in idle")
    idle_codes = await rig.codes()
    check(idle_codes == before, f"codes {idle_codes} in idle, {before} before")
    return kept


def check_kept(rig, kept, codes, when):
    before, edges, code_changes, trim_changes = kept
    check(codes == before, f"codes {codes} {when}, {before} before idle")
    check(rig.calclk_edges == edges, f"{rig.calclk_edges - edges} comparator decisions {when}: a new calibration")
    check(rig.code_changes == code_changes and rig.trim_changes == trim_changes,
          f"the trim or centring code moved {when}: a new calibration or acquisition")


async def wake(rig, figures, tag=""):
    """Release idle and wait (polling every 8 cycles) for data through the wake path; check the flags,
    the wake time against WAKE_BOUND_CYCLES, and the model's bits from the moment data are seen.
    Returns the model's wrong-bit count at that moment."""
    lane = rig.lane
    await rig.write(CTRL, 0)
    s, waited = await rig.wait_state((S_DATA, S_FAIL, S_ACQ), rig.case.get("wake_cycles", 4 * WAKE_BOUND_CYCLES), step=8)
    wrong_at_data = lane.wrong_bits
    flags = await rig.read(FLAGS)
    check(s == S_DATA, f"after wake: state {s}, flags {flag_text(flags)}")
    figures[f"phase_at_data_ui{tag}"] = round(lane.phase_ui(), 4)
    # the PRBS checker, in sync before idle, sees the words of the loop relocking after wake (as
    # at bring-up): its flags are cleared here, the others must be clear
    check(flags & ~(F_PRBSERR | F_RESYNC) == 0, f"after wake: flags {flag_text(flags)}")
    await rig.write(FLAGS, F_PRBSERR | F_RESYNC)
    cycles = await rig.read(WAKECYCLES)
    figures[f"wake_cycles{tag}"] = cycles
    figures[f"wake_us{tag}"] = round(cycles * PERIOD_PS / 1e6, 3)
    check(0 < cycles <= WAKE_BOUND_CYCLES,
          f"wake took {cycles} cycles ({cycles * PERIOD_PS / 1e6:.2f} us): the bound is {WAKE_BOUND_CYCLES}")
    status = await rig.read(STATUS)
    check(status >> 4 & 1 and status >> 7 & 1, f"in data after wake without lock detect or en: status {status:#x}")
    return wrong_at_data


async def clean_after_wake(rig, figures, wrong_at_data, tag=""):
    """A window of words longer than two of lock detect's windows (its normal windows keep the lock
    that the wake path handed it), and no bit made wrong by the model since data were declared."""
    await rig.data_check(figures, rig.case.get("words", 2 * LOCK_WIN + 500), tag)
    flags = await rig.read(FLAGS)
    status = await rig.read(STATUS)
    check(flags & ~(F_PRBSERR | F_RESYNC) == 0, f"in data after wake: flags {flag_text(flags)}")
    check(status & 0xF == S_DATA and status >> 4 & 1, f"lock detect did not keep the lock after wake: status {status:#x}")
    wrong = rig.lane.wrong_bits - wrong_at_data
    figures[f"model_wrong_bits_since_data{tag}"] = wrong
    check(wrong == 0, f"the model made {wrong} bits wrong after the wake path declared data")


async def idle_wake(rig, figures):
    """Idle keeps every code; wake returns to clean data through the wake path's short confirmation
    (no calibration, no acquisition, no lock detect windows) within WAKE_BOUND_CYCLES, and lock
    detect keeps the lock in data."""
    kept = await go_idle(rig, figures)
    wrong_at_data = await wake(rig, figures)
    after = await rig.codes()
    check_kept(rig, kept, after, "after wake")
    figures["codes"] = list(after)
    await clean_after_wake(rig, figures, wrong_at_data)


async def wake_fallback(rig, figures):
    """(1) A wake into a model that can't lock (a step of the VCO's frequency beyond the loop's hold
    range at the pull-in gear's pump code, which WAKELOCK runs at, set during idle): the short windows
    see slips, the sequencer times out after
    WAKE_TIMEOUT, flags wake_timeout and falls back to acquisition (en low); the step is removed
    then, and it reaches clean data again with the trim code kept and no calibration.
    (2) Idle and a good wake, then a step the other way in data: lock detect, handed the lock by the
    wake path, drops it (lock_lost) and the sequencer goes back to acquisition (what follows is the
    lock_loss case's re-acquisition)."""
    lane = rig.lane
    kept = await go_idle(rig, figures)
    # the wake's step beyond the hold range of WAKELOCK's pump code (the gear's), the step in data
    # beyond that of the data's code (the pins' code in idle, kept from data)
    high = lane.hold_range(icp=PULL_IN_CODE)[1]
    low = lane.hold_range()[0]
    step_up, step_down = rig.case.get("steps", [3 * high, 3 * low])
    figures["step_mhz"] = [round(step_up / 1e6, 1), round(step_down / 1e6, 1)]
    lane.df = step_up
    await rig.write(CTRL, 0)
    waited = 0
    while not int(rig.dut.en.value):
        check(waited < WAKE_SETTLE + 64, f"en did not rise {waited} cycles after wake")
        await ClockCycles(rig.dut.clk, 4)
        waited += 4
    while int(rig.dut.en.value):
        s = await rig.state()
        check(s in (S_WAKELOCK, S_ACQ), f"a wake into a step of {step_up / 1e6:+.0f} MHz reached state {s}")
        check(waited < WAKE_SETTLE + WAKE_TIMEOUT + 256, f"the logic kept en {waited} cycles after a wake it can't lock")
        await ClockCycles(rig.dut.clk, 14)
        waited += 16
    lane.df = 0.0
    figures["fallback_cycles"] = waited
    slips = await rig.read(WAKESLIPS)
    figures["wake_window_slips"] = [slips & 0xFF, slips >> 8]
    check(max(slips & 0xFF, slips >> 8) >= 2, f"the wake window's slips {slips & 0xFF} slow, {slips >> 8} fast: "
                                             "the fallback was not for slips")
    s = await rig.state()
    check(s == S_ACQ, f"after the wake time-out: state {s}, not acquisition")
    s, _ = await rig.wait_state((S_DATA, S_FAIL), rig.case.get("reacquire_cycles", 70000))
    flags = await rig.read(FLAGS)
    figures["flags_after_fallback"] = flag_text(flags)
    check(s == S_DATA, f"after the fallback: state {s}, flags {flag_text(flags)}")
    check(flags & F_WAKE, f"after the fallback: no wake time-out flag ({flag_text(flags)})")
    check(not flags & (F_ACQ | F_LOCK | F_CAL | F_PWR | F_LOST), f"after the fallback: flags {flag_text(flags)}")
    check(rig.calclk_edges == kept[1], "the fallback ran a new calibration")
    await rig.write(FLAGS, ALL_FLAGS)
    trim, code, icp = await rig.codes()
    check(trim == kept[0][0], f"trim code {trim} after the fallback, {kept[0][0]} before")
    figures.update({f"{k}_fallback": v for k, v in rig.check_codes(trim, code, icp).items()})
    await rig.data_check(figures, 1000, "_fallback")
    # (2)
    kept = await go_idle_again(rig)
    wrong_at_data = await wake(rig, figures, "_second")
    check_kept(rig, kept, await rig.codes(), "after the second wake")
    await rig.data_check(figures, 500, "_second")
    wrong = lane.wrong_bits - wrong_at_data
    check(wrong == 0, f"the model made {wrong} bits wrong after the second wake declared data")
    lane.df = step_down
    waited = 0
    while int(rig.dut.en.value) == 1:
        check(waited < 4 * LOCK_WIN + 2048, f"a {step_down / 1e6:+.0f} MHz step after wake: the logic kept en "
                                            f"for {waited} cycles")
        await ClockCycles(rig.dut.clk, 16)
        waited += 16
    figures["loss_detect_cycles_after_wake"] = waited
    s = await rig.state()
    flags = await rig.read(FLAGS)
    lane.df = 0.0
    # the re-acquisition that follows is the lock_loss case's
    check(s == S_ACQ, f"after the step in data: state {s}, not acquisition")
    check(flags & F_LOST and not flags & (F_WAKE | F_ACQ | F_LOCK | F_CAL | F_PWR),
          f"after the step in data: flags {flag_text(flags)} (lock_lost alone expected)")
    check(await rig.read(LOSTCOUNT) == 1, "lost count after one loss")


async def go_idle_again(rig):
    """Idle from data (a window already checked), as go_idle without the bring-up."""
    before = await rig.codes()
    kept = (before, rig.calclk_edges, rig.code_changes, rig.trim_changes)
    await rig.write(CTRL, IDLE)
    await ClockCycles(rig.dut.clk, rig.case.get("idle_cycles", 2000))
    s = await rig.state()
    check(s == S_IDLE, f"state {s} after the second idle request, not IDLE")
    return kept


async def prbs_inject(rig, figures):
    """The PRBS checker counts injected errors exactly: single flipped bits and adjacent ones
    (inside a word, across the two 40-bit words of one 80-bit word and across two 80-bit words)."""
    lane = rig.lane
    best_trim, best_code = lane.best_trim(), lane.best_code()
    await rig.write(TRIM_OVR, best_trim)
    await rig.write(CODE_OVR, best_code)
    await rig.bring_up(figures, rig.case.get("bring_up_cycles", 30000), ctrl=OVR_TRIM | OVR_CODE)
    check(rig.calclk_edges == 0, "calibration ran despite the trim override")
    await rig.data_check(figures, 200, "_before")
    ctrl = await rig.read(CTRL)
    await rig.write(CTRL, ctrl | PRBS_CLEAR)
    await ClockCycles(rig.dut.clk, 32)
    # words ahead: bits to flip (40-bit words, q_0 = bit 0)
    flips = {20: [3], 36: [17], 52: [39],          # single bits, one the last of its word
             68: [20, 21],                         # adjacent, inside a word
             84: [39], 85: [0],                    # adjacent across two 40-bit words ...
             101: [39], 102: [0],                  # ... at both parities of the 1:2 (one of the two pairs
                                                   # straddles two 80-bit words)
             118: [5, 6, 7]}                       # three adjacent
    expected = sum(len(b) for b in flips.values())
    injected0, wrong0 = lane.injected_bits, lane.wrong_bits
    lane.inject(flips)
    await ClockCycles(rig.dut.clk, 300)
    errors = await rig.read32(PRBSERR_LO)
    resyncs = await rig.read(PRBSRESYNC)
    status = await rig.read(STATUS)
    figures.update({"injected": lane.injected_bits - injected0, "expected": expected, "counted": errors,
                    "resyncs": resyncs})
    check(lane.injected_bits - injected0 == expected, f"the model flipped {lane.injected_bits - injected0} bits, not {expected}")
    check(lane.wrong_bits == wrong0, "the model made bits wrong besides the injected ones")
    check(errors == expected, f"the checker counted {errors} errors for {expected} flipped bits")
    check(resyncs == 0 and status >> 8 & 1, "the checker lost sync on single-bit errors")
    flags = await rig.read(FLAGS)
    check(flags & F_PRBSERR, f"no PRBS-error flag after counted errors ({flag_text(flags)})")


async def registers(rig, figures):
    """Every writable register, read back; the overrides take effect at the pins; the pump code
    follows the rule in both modes; a sticky flag clears on a written 1."""
    d = rig.dut
    check(await rig.read(ID) == 0xBE71, "ID register")
    check(await rig.read(0x1F) == 0, "an unused address reads non-zero")
    check(await rig.read(WAKESLIPS) == 0, "WAKESLIPS is not 0 before any wake")
    for value in (0xFFFF, 0x0000, 0x5555, 0xAAAA, 0x0001, 0x8000):
        await rig.write(SCRATCH, value)
        check(await rig.read(SCRATCH) == value, f"SCRATCH wrote {value:#06x}, read another value")
    await rig.write(0x1F, 0xFFFF)
    check(await rig.read(SCRATCH) == 0x8000 and await rig.read(0x1F) == 0, "a write to an unused address landed")
    # CTRL: the five level bits; start and clear read 0 (no start: the sequencer stays OFF)
    for value in (0x3E, 0x00, 0x2A, 0x14):
        await rig.write(CTRL, value)
        got = await rig.read(CTRL)
        check(got == value, f"CTRL wrote {value:#x}, read {got:#x}")
        check(await rig.state() == S_OFF, "writing CTRL without start moved the sequencer")
        check(int(d.half.value) == (value >> 1 & 1), f"half pin {int(d.half.value)} with CTRL {value:#x}")
    # the override registers: every bit set and clear, and its pin with the override on; TRIM_OVR and
    # ICP_OVR keep their low bits of a wider write, CODE_OVR refuses one above its range (the
    # code_refused case), so it is written within it here
    for reg, pin, width, ovr in ((TRIM_OVR, d.trim, 5, OVR_TRIM), (CODE_OVR, d.code, CENTRE_BITS, OVR_CODE),
                                 (ICP_OVR, d.icp, 2, OVR_ICP)):
        mask = (1 << width) - 1
        upper = 0 if reg == CODE_OVR else 0xFFFF & ~mask
        for value in (mask, 0, 0x5555 & mask, 0xAAAA & mask):
            await rig.write(reg, value | upper)
            got = await rig.read(reg)
            check(got == value, f"register {reg:#x} wrote {value | upper:#x}, read {got:#x}")
            await rig.write(CTRL, ovr)
            await ClockCycles(d.clk, 3)
            check(int(pin.value) == value, f"override {reg:#x} = {value:#x}: pin reads {int(pin.value):#x}")
            check(await rig.read(reg - 1) == value, f"in-use register {reg - 1:#x} does not show the override")
            await rig.write(CTRL, 0)
    # the pump code from the rule at every centring code, both modes (centring override, no pump override)
    for half in (0, 1):
        for code in range(CENTRE_CODES):
            await rig.write(CODE_OVR, code)
            await rig.write(CTRL, OVR_CODE | (HALF if half else 0))
            await ClockCycles(d.clk, 3)
            want = icp_code(code, bool(half))
            check(int(d.icp.value) == want, f"pump code {int(d.icp.value)} at centring code {code}, half {half}: rule {want}")
    await rig.write(CTRL, 0)
    # a sticky flag: a start with a lane whose VCO never runs times out at power-up
    await rig.write(CTRL, START | OVR_TRIM | OVR_CODE)
    s, _ = await rig.wait_state((S_FAIL, S_CAL, S_ACQ, S_LOCK), 4096, step=64)
    flags = await rig.read(FLAGS)
    check(s == S_FAIL and flags == F_PWR, f"a dead VCO: state {s}, flags {flag_text(flags)}")
    await rig.write(FLAGS, F_CAL)           # a 1 elsewhere clears nothing
    check(await rig.read(FLAGS) == F_PWR, "writing 1 to another flag bit cleared the power-up flag")
    await rig.write(FLAGS, F_PWR)
    check(await rig.read(FLAGS) == 0, "writing 1 did not clear the power-up flag")
    check(not rig.en_seen, "en rose with a dead VCO")
    figures["checked"] = (f"ID, SCRATCH, CTRL, TRIM_OVR, CODE_OVR, ICP_OVR, pins, pump rule x {2 * CENTRE_CODES}, "
                          "FLAGS W1C")


async def code_refused(rig, figures):
    """A centring code outside the DAC's range (0 .. CENTRE_CODES - 1), written to CODE_OVR through the
    registers, is refused: the register keeps its value, the code at the lane's pins does not move and
    FLAGS' code_refused (sticky, write 1 to clear) is set; the top code itself is taken. The lane's
    analog side (beryl.logic.analog) refuses such a code as well. Then the same in data, with the lane
    locked on the override: the refused writes leave the code, the lock and the words clean."""
    d, lane = rig.dut, rig.lane
    top = CENTRE_CODES - 1
    bad = (CENTRE_CODES, CENTRE_CODES | 5, 1000, 0x8000, 0xFFFF)
    figures["refused_values"] = [hex(v) for v in bad]
    # the analog side: a code outside the range can't be set on the model
    try:
        lane.set_inputs(code=CENTRE_CODES)
        refused = False
    except AnalogError:
        refused = True
    check(refused, f"the analog model took centring code {CENTRE_CODES}")
    check(lane.code == int(d.code.value), "a refused code moved the model's code")
    # with the sequencer off: the top code is taken, codes above it are refused
    await rig.write(CODE_OVR, top)
    check(await rig.read(CODE_OVR) == top, f"CODE_OVR does not read back the top code {top}")
    check(await rig.read(FLAGS) == 0, f"the top code set flags {flag_text(await rig.read(FLAGS))}")
    await rig.write(CTRL, OVR_CODE)
    await ClockCycles(d.clk, 3)
    check(int(d.code.value) == top, f"the top code's override: the pins read {int(d.code.value)}")
    for value in bad:
        await rig.write(CODE_OVR, value)
        got = await rig.read(CODE_OVR)
        check(got == top, f"CODE_OVR {value:#x} (outside the range): the register reads {got:#x}, not {top:#x}")
        check(int(d.code.value) == top, f"CODE_OVR {value:#x}: the pins moved to {int(d.code.value)}")
        flags = await rig.read(FLAGS)
        check(flags == F_CODEREF, f"CODE_OVR {value:#x}: flags {flag_text(flags)}, not code_refused alone")
        await rig.write(FLAGS, F_CODEREF)
        check(await rig.read(FLAGS) == 0, "writing 1 did not clear code_refused")
    await rig.write(CTRL, 0)
    # in data, locked on the override at the model's best codes
    best_trim, best_code = lane.best_trim(), lane.best_code()
    await rig.write(TRIM_OVR, best_trim)
    await rig.write(CODE_OVR, best_code)
    await rig.bring_up(figures, rig.case.get("bring_up_cycles", 30000), ctrl=OVR_TRIM | OVR_CODE)
    await rig.data_check(figures, 200, "_before")
    changes = rig.code_changes
    for value in bad:
        await rig.write(CODE_OVR, value)
        check(await rig.read(CODE_OVR) == best_code, f"in data, CODE_OVR {value:#x} moved the register")
        flags = await rig.read(FLAGS)
        check(flags & F_CODEREF, f"in data, CODE_OVR {value:#x}: no code_refused flag ({flag_text(flags)})")
        await rig.write(FLAGS, F_CODEREF)
    check(rig.code_changes == changes and lane.code == best_code,
          f"the refused writes moved the code at the pins ({rig.code_changes - changes} changes)")
    status = await rig.read(STATUS)
    check(status & 0xF == S_DATA and status >> 4 & 1, f"the refused writes lost the lock: status {status:#x}")
    await rig.data_check(figures, 500, "_after")
    flags = await rig.read(FLAGS)
    check(flags & ~(F_PRBSERR | F_RESYNC) == 0, f"after the refused writes in data: flags {flag_text(flags)}")
    figures["code"] = best_code


async def ref_held(rig, figures):
    """The reference loop asked for while it powers up, the request held and then served, never lost:
    (1) a start, and while the loop powers up at PWRUP's end (refoff low, rstref still high) a second start:
    the loop goes off with the restart, and the new PWRUP's request powers it up again and is served (the
    lane reaches data, the loop off there); (2) in data, a loss of lock: ACQ asks, waits through the power-up
    (acquisition not run, its timer at 0) and is served REF_RUN cycles after rstref; data again, the loop
    off. The model raises on a divider released before its rail is up."""
    d, lane = rig.dut, rig.lane
    await rig.write(CTRL, START)
    waited = 0
    while int(d.refoff.value) == 1:
        check(waited < 600, f"the loop not asked for {waited} cycles after a start")
        await RisingEdge(d.clk)
        waited += 1
    off, rst = rig.ref_state()
    check((off, rst) == (0, 1), f"the loop's request at PWRUP's end: refoff {off}, rstref {rst}")
    figures["asked_after_start_cycles"] = waited
    await rig.write(CTRL, START)            # a new start while the loop powers up (before rstref falls)
    await ClockCycles(d.clk, 4)
    off, rst = rig.ref_state()
    check((off, rst) == (1, 1), f"after the restart: refoff {off}, rstref {rst}: the loop not off")
    check(await rig.state() == 1, "the restart did not go back to PWRUP")
    t0 = get_sim_time("ns")
    s, _ = await rig.wait_state((S_DATA, S_FAIL), rig.case.get("bring_up_cycles", 90000))
    flags = await rig.read(FLAGS)
    check(s == S_DATA, f"after the restart: state {s}, flags {flag_text(flags)}")
    check(flags & ~(F_PRBSERR | F_RESYNC) == 0, f"after the restart: flags {flag_text(flags)}")
    await rig.write(FLAGS, F_PRBSERR | F_RESYNC)
    figures["bring_up_after_restart_us"] = round((get_sim_time("ns") - t0) / 1e3, 2)
    ups = rig.power_ups()
    check(len(ups) == 2 and ups[0][1] is None and ups[1][1] is not None,
          f"the power-ups {ups}: not one cut short by the restart and one served")
    rig.check_loop_off(figures, "_at_data")
    trim, code, icp = await rig.codes()
    figures.update(rig.check_codes(trim, code, icp))
    await rig.data_check(figures, 500, "_before")
    # (2) a loss of lock: ACQ asks and waits for the loop
    high = lane.hold_range()[1]
    lane.df = 3 * high
    waited = 0
    while int(d.en.value) == 1:
        check(waited < 4 * LOCK_WIN + 2048, f"a step: the logic kept en for {waited} cycles")
        await ClockCycles(d.clk, 1)
        waited += 1
    lane.df = 0.0
    # en fell with ACQ: the loop powering up, acquisition not yet run
    await ClockCycles(d.clk, 2)
    off, rst = rig.ref_state()
    acq = int(d.u_logic.u_lane.acq_run.value)
    check(await rig.state() == S_ACQ and (off, rst) == (0, 1) and not acq,
          f"just after the loss: refoff {off}, rstref {rst}, acquisition's enable {acq} (the loop not yet up)")
    s, _ = await rig.wait_state((S_DATA, S_FAIL), rig.case.get("reacquire_cycles", 70000))
    flags = await rig.read(FLAGS)
    check(s == S_DATA and flags & F_LOST and not flags & (F_ACQ | F_LOCK | F_CAL | F_PWR),
          f"after the loss: state {s}, flags {flag_text(flags)}")
    await rig.write(FLAGS, ALL_FLAGS)
    trim, code, icp = await rig.codes()
    figures.update({f"{k}_after": v for k, v in rig.check_codes(trim, code, icp).items()})
    await rig.data_check(figures, 500, "_after")
    rig.check_loop_off(figures, "_after")
    power_up_figures(rig, figures, 3, cut=1)
    runs = figures["acq_after_rstref_ns"]
    check(runs[-1] is not None and REF_RUN * 8 <= runs[-1] <= REF_RUN * 8 + 16,
          f"acquisition ran {runs[-1]} ns after rstref fell, not REF_RUN ({REF_RUN}) cycles and one")


async def mode_refused(rig, figures):
    """A mode change while the loop is acquired is refused with a flag: writes of CTRL's half bit during
    acquisition (ACQ) and the handover (LOCK) are refused (the half pin and CTRL[1] keep the full rate,
    FLAGS[12] set, sticky until a written 1) and the bring-up goes on to data at full rate with its codes; the
    same write in DATA is taken (as before issue 25: the half pin follows at once, the pump code takes the
    rule's half-speed column, the lane stays in data with its centring code) and sets no flag; the lane is in
    data at 5 Gb/s with clean words after it."""
    d = rig.dut
    check(rig.lane.has_mode(True), "the parameter set's half-speed detector was not measured")
    await rig.write(CTRL, START)
    refused_in = []
    for state, budget in ((S_ACQ, 8192), (S_LOCK, 90000)):
        s, _ = await rig.wait_state((state, S_DATA, S_FAIL), budget, step=64)
        check(s == state, f"waiting for state {state} to write the mode: state {s}")
        await rig.write(CTRL, HALF)
        ctrl = await rig.read(CTRL)
        flags = await rig.read(FLAGS)
        check(not ctrl & HALF and int(d.half.value) == 0 and not rig.lane.half,
              f"the half write in state {state} was taken: CTRL {ctrl:#x}, half pin {int(d.half.value)}")
        check(flags & F_MODEREF, f"the half write in state {state}: no mode_refused flag ({flag_text(flags)})")
        await rig.write(FLAGS, F_MODEREF)
        check(not await rig.read(FLAGS) & F_MODEREF, "writing 1 did not clear mode_refused")
        refused_in.append(state)
    figures["refused_in_states"] = refused_in
    s, _ = await rig.wait_state((S_DATA, S_FAIL), 90000)
    flags = await rig.read(FLAGS)
    check(s == S_DATA and flags & ~(F_PRBSERR | F_RESYNC) == 0, f"after the refusals: state {s}, flags {flag_text(flags)}")
    await rig.write(FLAGS, F_PRBSERR | F_RESYNC)
    trim, code, icp = await rig.codes()
    figures.update(rig.check_codes(trim, code, icp, False))
    rig.check_loop_off(figures, "_at_data")
    await rig.data_check(figures, 500, "_full")
    # in DATA: taken
    await rig.write(CTRL, HALF)
    await ClockCycles(d.clk, 3)
    ctrl = await rig.read(CTRL)
    flags = await rig.read(FLAGS)
    check(ctrl & HALF and int(d.half.value) == 1 and rig.lane.half, f"the half write in data refused: CTRL {ctrl:#x}")
    check(not flags & F_MODEREF, f"the half write in data set mode_refused ({flag_text(flags)})")
    want = icp_code(code, True)
    check(int(d.icp.value) == want, f"pump code {int(d.icp.value)} after the change to 5 Gb/s, the rule gives {want}")
    await ClockCycles(d.clk, rig.case.get("settle_cycles", 3 * LOCK_WIN))
    status = await rig.read(STATUS)
    flags = await rig.read(FLAGS)
    figures["flags_after_change"] = flag_text(flags)
    figures["state_after_change"] = status & 0xF
    check(status & 0xF == S_DATA and status >> 4 & 1, f"after the change in data: status {status:#x}, flags {flag_text(flags)}")
    check(not flags & ~(F_PRBSERR | F_RESYNC), f"after the change in data: flags {flag_text(flags)}")
    check((await rig.codes())[:2] == (trim, code), "the change in data moved the trim or centring code")
    await rig.write(FLAGS, F_PRBSERR | F_RESYNC)
    await rig.data_check(figures, 500, "_half")
    rig.check_loop_off(figures, "_half")


KINDS = {"cold_start": cold_start, "cal_fail": cal_fail, "acq_fail": acq_fail, "lock_loss": lock_loss,
         "idle_wake": idle_wake, "wake_fallback": wake_fallback, "prbs_inject": prbs_inject, "registers": registers,
         "code_refused": code_refused, "ref_held": ref_held, "mode_refused": mode_refused}


def read_job():
    """The job of $BERYL_LOGIC_JOB, or None outside a logic bench's run."""
    path = os.environ.get("BERYL_LOGIC_JOB")
    if not path:
        return None
    return json.loads(Path(path).read_text())


def record(job, line):
    with open(job["results"], "a") as f:
        f.write(json.dumps(line) + "\n")


def case_test(job, case, kinds, new_rig, module, finish=None):
    """The cocotb test of one case of the job: new_rig(dut, case) started, the case's kind of kinds run on it,
    its line of results written (passed, or its failure's message; its figures either way); finish(rig,
    case), when given, after that."""
    kind = kinds[case["kind"]]

    async def run(dut):
        figures = {}
        rig = new_rig(dut, case)
        await rig.start()
        line = {"name": case["name"], "kind": case["kind"], "params": case["params"]}
        try:
            await kind(rig, figures)
            if hasattr(rig, "final_check"):
                rig.final_check()
            line.update(passed=True, message="")
        except CaseFailure as error:
            line.update(passed=False, message=str(error))
        line["figures"] = figures
        line["sim_us"] = round(get_sim_time("ns") / 1e3, 2)
        record(job, line)
        if finish is not None:
            finish(rig, case)

    run.__name__ = case["name"]
    run.__module__ = module
    return cocotb.test(timeout_time=case["max_cycles"] * PERIOD_PS, timeout_unit="ps", name=case["name"])(run)


def add_tests(namespace, kinds, new_rig, finish=None):
    """One cocotb test a case into namespace (a cases module's globals()) when the job is that module's (the
    job's "module"; a job that names none is this module's, the single lane's)."""
    job = read_job()
    module = namespace["__name__"]
    if job is not None and job.get("module", __name__) == module:
        for case in job["cases"]:
            namespace[f"test_{case['name']}"] = case_test(job, case, kinds, new_rig, module, finish)


def write_trace(rig, case):
    if rig.trace is not None:
        Path(case["trace"]).write_text(json.dumps({"case": case["name"], "columns": [
            "t_s", "trim", "code", "en", "locked", "f_hz", "phase_ui", "v", "vlp"], "rows": rig.trace}))


# the two-lane slice's cases (beryl.logic.logiccases2) import this module for its rig and runner: a job of
# theirs adds no test here
add_tests(globals(), KINDS, lambda dut, case: Rig(dut, case, [] if case.get("trace") else None), write_trace)
