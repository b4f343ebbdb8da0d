"""The lane's transistor deck at one corner: bench transmitter, channel, the lane subcircuit with every
block as transistors, bench supplies, the 125 MHz reference, the precision resistor, and the codes as
CMOS levels; its start procedure; and the open-loop runs that put the start at the lock point.

    text, bits = deck(ctx, codes, n_bits, stop_ns, tx_delay=d)   # codes: trim, code, icp, rext, ic (lines)
    codes["ic"] = initial_conditions(ctx, vlp)
    start = open_loop(ctx, codes, vlp, kc)     # runs the open-loop deck in ctx.dir: a dict (below)

Used by the lane bench (benches/model.py --lane, through beryl.lanebench), which compares the words, measures
the energy and the CTLE output's eye.

The start procedure, the same at every corner (docs/failures/lane-corner-operating-point.md records
every attempt behind it):

1. The operating point is taken with the VCO ring and the data path held off balance by two bench
   currents (HOLD_VCO between the VCO's stage-A outputs, HOLD_DATA between the CTLE's outputs),
   which fall to zero over 10 to 20 ps. Without them every clock in the lane sits at its balanced
   point at DC (the ring has no DC swing), and so does the data (the bench AC-couples the pads): every
   latch is half transparent, every divider out of reset is a ring with no stable DC state, every CMOS
   stage of the demultiplexers sits at its threshold, and at the slow corner no method of ngspice's
   finds that operating point (the record predates the dividers' reset, item 8). Held off balance, each clock is static and each latch either transparent or
   holding, and the operating point converges at slow, typical and fast. The hold on the ring is the
   start-up kick that stands in for the noise that starts a real ring; the one on the data path does
   the same for the detector's and demultiplexers' latches, which a real receiver's noise and first
   bits resolve.
2. KLU solves the matrix (`.options klu`): with the default Sparse solver the fast corner's operating
   point fails. KLU and Sparse gave the same typical-corner operating point to 1e-9 V on every node
   of the analog blocks (the multistable logic aside).
3. Gear integration (`method=gear`): with the trapezoidal rule the fast lane stopped at 0.40 ns
   ("timestep too small") under either solver, with nothing out of the ordinary in the circuit.
4. Largest time step MAX_STEP_PS = 3 ps: with 5 ps or 4 ps the fast lane from this operating point
   stopped within its first 0.5 ns ("timestep too small", at the same instant under Sparse and
   KLU); 3 ps and 2 ps ran. The relaxed tolerances of the kit's issue threads made it stop sooner
   (reltol 2e-3 and 4e-3 at 72 ps), so none is used: the tolerances are ngspice's defaults.
5. tune's coarse node (xtune.vcg, the filtered gate of its coarse output mirror) starts (.ic) where the
   lane's own open-loop simulation runs the VCO at 5 GHz (open_loop), so the loop needs no frequency
   correction. The start is kept as the coarse state in volts of vctl (vlp = vdd/2 + u, u = vctl - vref
   at DC) and written as the node voltage of beryl.vcosearch's coarse map at u.
6. The transmitter starts after a delay that puts its data crossings half a UI from the clock's
   crossings at the detector (the eye centre, LOCK_PHASE) from the first bit, measured in the
   open-loop run, so the loop needs little phase pull-in either (the lock phase itself sits a little
   off the eye centre at some corners; the lane bench prints the data's phase over the run).
7. The charge pump is off (en = 0) for the operating point and the bench, standing for the logic's
   handover, raises en at EN_NS in the closed loop. At DC the detector's holding latches have no
   state that the holds define, and which one ngspice lands in follows the netlist: with en = 1 from
   the operating point, the lane with ckhalf in the clock path at fast had an XOR on at DC, the pump
   held vctl 18 mV over vref and vref 16.5 mV high, and since tune's filtered copy of vref (vrf, in
   tune before its coarse low-pass moved behind the V-to-I) started there while the coarse node's .ic
   was found against vrf = vref, the coarse path ran the VCO 50 MHz slow through the whole run and the
   loop slipped (docs/failures/ckhalf-lane-fast-errors.md; at tt and slow the XORs had landed at rest).
   With en = 0 at DC, vctl = vref at the operating point whatever the latches hold, which the coarse
   map (measured at vctl = vref + u) assumes (docs/failures/lane-operating-point-pump.md: the first
   time this was met). Raising en costs the pump's enable transient, about 20 mV on vctl for about 10 ns, which the
   loop takes out before the words are read. The closed loop's pump code pins start at the pull-in gear's
   code; when ngspice finds no operating point so (seen under mismatch), the second try holds them at the
   table's code at DC, as the open-loop runs do, and moves them to the gear's code from 20 ps, before en
   rises (beryl.lanebench.closed_loop, the same for every netlist).
8. The clock dividers (xd25, xd125 and div40's two div2) are held in reset through the operating point
   (rstdiv high, as the logic holds it through power-up), so each sits in its defined reset state and
   not at a balanced point of its ring, and start dividing from it when the bench, standing for the
   logic, drops rstdiv at RSTDIV_NS, once the VCO runs (docs/failures/lane-divider-reset-operating-point.md).
   xd125 makes the one 1.25 GHz clock k2 that both demux14 and demux15 take, so no relative phase of
   the dividers can go wrong; demux15's divide-by-5 corrects itself from any state and only sets the
   word boundary, which the comparison finds.
9. The idle state's four rail switches (railsw) are on through the operating point, and the switched
   rails and the switches' gates are held there (.ic, released at t = 0) at their active levels: each
   rail at vcc less RAIL_DROP_V (the switch's drop in its block bench at 8 mA at that corner), each gate
   at 0 V. Without the hold no method of ngspice's reached the whole lane's operating point at fast
   with the switches in, with nodesets neither (docs/failures/ci-merged-lane-fast-and-time.md); held,
   the operating point is the lane's without switches, and after the release each rail settles to its
   own drop (a few mV away) within the first picoseconds.
"""

from dataclasses import dataclass
from pathlib import Path

from . import raw, vcosearch
from .freq import frequency
from .kit import BenchError
from .model.icp import PULL_IN_CODE
from .model.params import CENTRE_BITS, CENTRE_CODES, centre_code_valid
from .phase import data_phase, tx_delay
from .prbs import prbs7, pwl

ROOT = Path(__file__).resolve().parent.parent

UI = 100e-12          # 10 Gb/s
EDGE = 25e-12         # transmitter edges, 0 to 100%
TX_SWING = 0.4        # open-circuit amplitude per side: +-0.4 V behind 50 ohm gives 800 mVppd into 100 ohm
LOCK_NS = 10.0        # words read from here on
STOP_NS = 39.5        # run length: seven words (280 bits) read after LOCK_NS
WORD_NS = 4.0         # 40 bits at 10 Gb/s
ICP_CODE = 1          # charge-pump code at full rate (50 uA)
PRE_NS = 3.0          # each open-loop run
TARGET_HZ = 5.0e9
MAX_STEP_PS = 3       # largest time step (ps): item 4 of the start procedure
OPTIONS = ".options klu method=gear"
HOLD_VCO = "2.4m"     # stage A's loads are about 64 ohm: 2.4 mA moves each output by about a swing
HOLD_DATA = "150u"    # the CTLE's loads are about 250 ohm: about 40 mV a side at the detector's input
HOLD_PWL = "PWL(0 {amp} 10p {amp} 20p 0)"
F_TOL = 10e6          # an open-loop run within this of 5 GHz needs no second run
MAX_OPEN_RUNS = 2
MAX_TRIM_V = 0.06     # a larger coarse move means the centring search does not describe this lane
LOCK_PHASE = 0.5      # data crossings half a UI after the clock's: the detector's lock point
EN_NS = 0.1           # en rises here in the closed loop (item 7): the pump off for the operating point
RSTDIV_NS = 0.3       # rstdiv falls here (item 8): the VCO's hold has let go at 20 ps and the ring runs at
                      # full swing within its first period; the dividers start about 0.9 ns later
# The switched rails' hold for the operating point (item 9): the switch's drop at 8 mA in railsw's block
# bench (benches/railsw.sp), by corner; any other corner name takes the typical one's (a start value only:
# the rail settles to its own drop once released).
RAILS = ("vsw_d", "vsw_e", "vsw_o", "vsw_k")
RAIL_SWITCHES = ("xsd", "xse", "xso", "xsk")
RAIL_DROP_V = {"tt": 0.0177, "slow": 0.0241, "fast": 0.0143}
RX = "xlane.xrx"      # the receiver (lanerx) in the lane's deck: the lane subcircuit xlane's xrx
PHASE_FROM_NS = 1.5   # the open-loop run's phase window: the PRBS7's first seven bits are ones, and
                      # its first transitions reach the detector near 1.2 ns


@dataclass(frozen=True)
class Mode:
    """One of the lane's two modes: the bit time, the word time (40 bits), where the words are read from
    and how long the closed loop runs, the open-loop runs' length and phase window, the level of the
    lane's half pin, and the divide ratio from the VCO (5 GHz) to the detector's clock."""
    name: str
    ui: float          # s
    word_ns: float     # 40 bits
    lock_ns: float     # words read from here on
    stop_ns: float     # closed-loop run length
    pre_ns: float      # each open-loop run
    phase_from_ns: float
    half: int          # the lane's half pin
    clock_div: int     # VCO frequency / detector clock frequency


# full: the lane bench as it was (10 Gb/s; seven words of 40 bits read from LOCK_NS to STOP_NS).
# half: 5 Gb/s, ckhalf dividing the detector's clock by 2: a word of 40 bits takes 8 ns (clk250 at
# 125 MHz). Words read from 16 ns (two words after the dividers' release near 1.2 ns) to 73.5 ns, so
# seven words (280 bits) at least; each open-loop run lasts 5 ns with the phase window from 2 ns
# (the first transitions reach the detector near 1.9 ns, seven bits of 200 ps after the first;
# 3 ns hold about 15 bits, seven or so crossings).
MODES = {
    "full": Mode("full", UI, WORD_NS, LOCK_NS, STOP_NS, PRE_NS, PHASE_FROM_NS, 0, 1),
    "half": Mode("half", 2 * UI, 2 * WORD_NS, 16.0, 73.5, 5.0, 2.0, 1, 2),
}


def mode(name):
    """The Mode of a name ('full' or 'half'); anything else raises BenchError."""
    if isinstance(name, Mode):
        return name
    try:
        return MODES[name]
    except (KeyError, TypeError):
        raise BenchError(f"no lane mode {name!r}: the lane has {', '.join(MODES)}") from None


def transmitter(bits, ui, tx_delay, tag=""):
    """The bench transmitter's lines for bits of ui seconds, its first bit at tx_delay: two PWL sources,
    Thevenin +-TX_SWING behind 50 ohm a side, into the channel, AC-coupled to the pads rxp{tag}/rxn{tag}."""
    txp = pwl(bits, ui=ui, edge=EDGE, high=TX_SWING, low=-TX_SWING, t0=tx_delay, idle=0.0)
    txn = pwl(1 - bits, ui=ui, edge=EDGE, high=TX_SWING, low=-TX_SWING, t0=tx_delay, idle=0.0)
    return [f"* bench transmitter, Thevenin: +-0.4 V behind 50 ohm a side, its first bit at {tx_delay * 1e12:.2f} ps",
            f"Vtxp{tag} txp{tag}_s 0 PWL(", txp, "+ )", f"Vtxn{tag} txn{tag}_s 0 PWL(", txn, "+ )",
            f"Rtxp{tag} txp{tag}_s txp{tag} 50", f"Rtxn{tag} txn{tag}_s txn{tag} 50",
            f"xch{tag} txp{tag} txn{tag} chp{tag} chn{tag} channel",
            "* bench AC coupling", f"Cacp{tag} chp{tag} rxp{tag} 10n", f"Cacn{tag} chn{tag} rxn{tag} 10n"]


def code_sources(vdd, codes, closed, stop_ns, tag=""):
    """A lane's code pins as CMOS levels: trim{tag}_k, code{tag}_k and icp{tag}_k (the pull-in gear's code
    until codes' gear_ns, if given, then the table's; with gear_from_ps, the table's code at DC first)."""

    def level(bit):
        return f"{vdd if bit else 0.0}"

    trim = codes["trim"]
    code = codes["code"]
    if not centre_code_valid(code):
        raise BenchError(f"centring code {code!r} is outside the DAC's range 0..{CENTRE_CODES - 1}")
    lines = [f"Vtrim{tag}{k} trim{tag}_{k} 0 {level((trim >> k) & 1)}" for k in range(5)]
    lines += [f"Vcode{tag}{k} code{tag}_{k} 0 {level((code >> k) & 1)}" for k in range(CENTRE_BITS)]
    gear_ns = codes.get("gear_ns")
    if gear_ns is None:
        lines += [f"Vicp{tag}{k} icp{tag}_{k} 0 {level((codes['icp'] >> k) & 1)}" for k in range(2)]
    else:
        # the logic's pull-in gear (rtl/beryl_icp.sv: the largest code while its sequencer is in LOCK, the
        # table's code in DATA), standing for the handover: PULL_IN_CODE until gear_ns, then the table's code
        if not (closed and 0 < gear_ns < stop_ns):
            raise BenchError(f"the pull-in gear's end {gear_ns!r} ns must fall inside a closed-loop run of {stop_ns} ns")
        start = codes.get("gear_from_ps")
        if start is None:
            lines += ["* icp: the pull-in gear's code until the bench's handover to data, then the table's code"]
            lines += [f"Vicp{tag}{k} icp{tag}_{k} 0 PWL(0 {level((PULL_IN_CODE >> k) & 1)} {gear_ns * 1e3:.0f}p "
                      f"{level((PULL_IN_CODE >> k) & 1)} {gear_ns * 1e3 + 50:.0f}p {level((codes['icp'] >> k) & 1)})"
                      for k in range(2)]
        else:
            # the start's second try (beryl.lanebench.run): the table's code at DC, as in the open-loop runs,
            # the gear's from `start` ps, before en rises
            if not (0 < start and start + 50 < EN_NS * 1e3):
                raise BenchError(f"the pull-in gear's start {start!r} ps must fall between 0 and en's rise at {EN_NS * 1e3:.0f} ps")
            lines += ["* icp: the table's code at DC (as the open-loop runs), the pull-in gear's code from "
                      f"{start:.0f} ps until the bench's handover to data, then the table's code again"]
            lines += [f"Vicp{tag}{k} icp{tag}_{k} 0 PWL(0 {level((codes['icp'] >> k) & 1)} {start:.0f}p {level((codes['icp'] >> k) & 1)} "
                      f"{start + 50:.0f}p {level((PULL_IN_CODE >> k) & 1)} {gear_ns * 1e3:.0f}p "
                      f"{level((PULL_IN_CODE >> k) & 1)} {gear_ns * 1e3 + 50:.0f}p {level((codes['icp'] >> k) & 1)})"
                      for k in range(2)]
    return lines


def en_source(vdd, closed, tag="", at_ns=EN_NS):
    """en{tag}: 0 for the operating point, rising at at_ns (EN_NS) in the closed loop; 0 throughout in the
    open loop."""
    return (f"Ven{tag} en{tag} 0 PWL(0 0 {at_ns * 1e3:.0f}p 0 {at_ns * 1e3 + 50:.0f}p {vdd})" if closed
            else f"Ven{tag} en{tag} 0 0")


def rstdiv_source(vdd, idling=False, node="rstdiv", source="Vrstdiv", at_ns=RSTDIV_NS):
    """The dividers' reset (node): high through the operating point, falling at at_ns (RSTDIV_NS); held
    high when idling."""
    return (f"{source} {node} 0 {vdd}" if idling else
            f"{source} {node} 0 PWL(0 {vdd} {at_ns * 1e3:.0f}p {vdd} {at_ns * 1e3 + 50:.0f}p 0)")


REFCLK = "Vref refclk 0 PULSE(0 {vdd} 1n 50p 50p 3.95n 8n)"   # the 125 MHz reference, CMOS


def deck(ctx, codes, n_bits, stop_ns, max_step_ps=MAX_STEP_PS, closed=True, name="lane", tx_delay=0.0,
         save=(), lane_mode="full"):
    """The deck's text and the bits sent. The mode sets the transmitter's bit time and the half pin;
    codes['half'], if given, must agree with it."""
    m = mode(lane_mode)
    if codes.get("half", m.half) != m.half:
        raise BenchError(f"codes give half = {codes['half']}, but the {m.name} mode drives half = {m.half}")
    bits = prbs7(n_bits)
    vdd = ctx.vdd

    def level(bit):
        return f"{vdd if bit else 0.0}"

    idle_at = codes.get("idle_at_ns")
    idling = bool(codes.get("idle", 0)) or idle_at is not None
    # the netlist with the drawn blocks' parallel units merged (beryl.kit.merge_parallel), as the block
    # decks take it: the same circuit; with the redesigned VCO the whole lane's operating point is reached
    # on it at every corner, as it was not at fast with the previous ring (docs/failures/lane-fast-op-merged-netlist.md)
    lines = [f"* lane at {ctx.corner}", ctx.includes(), f'.include "{ROOT / "channel" / "channel.spice"}"']
    lines += ["Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}"]
    lines += transmitter(bits, m.ui, tx_delay)
    lines += [REFCLK.format(vdd=vdd),
              f"* the bench precision resistor, Kelvin-tied to the vdd that term_cal uses",
              f"Rext rext vdd {codes['rext']}",
              "Vcal calclk 0 0",
              "* en: 0 for the operating point and rising at EN_NS in the closed loop (the start procedure's",
              "* item 7), 0 throughout (the pump off, as during frequency acquisition) in the open loop",
              en_source(vdd, closed),
              "* rstdiv: the logic's release of the clock dividers' reset (the start procedure's item 8): high",
              "* through the operating point, falling at RSTDIV_NS; held high in idle (codes' idle = 1 or",
              "* idle_at_ns given), as the logic holds the dividers in its IDLE state",
              rstdiv_source(vdd, idling)]
    lines += code_sources(vdd, codes, closed, stop_ns)
    lines += [f"* half: the {m.name} mode (1 = 5 Gb/s, ckhalf divides the detector's clock by 2)",
              f"Vhalf half 0 {level(m.half)}"]
    if idle_at is None:
        lines += [f"Vidle idle 0 {level(codes.get('idle', 0))}"]
    else:
        lines += ["* idle: the logic's idle pin rising at idle_at_ns (the idle bench: into idle from the held start)",
                  f"Vidle idle 0 PWL(0 0 {idle_at * 1e3:.0f}p 0 {idle_at * 1e3 + 50:.0f}p {vdd})"]
    q = " ".join(f"q_{i}" for i in range(40))
    lines += [f"xlane rxp rxn refclk rext calclk " + " ".join(f"trim_{k}" for k in range(5)) + " "
              + " ".join(f"code_{k}" for k in range(CENTRE_BITS)) + f" icp_0 icp_1 en rstdiv half idle {q} clk250 cmp up dn vcc vdd 0 lane"]
    lines += codes["ic"]
    lines += ["* solver and integration: the start procedure's items 2 to 4 (beryl/lanedeck.py)", OPTIONS]
    vectors = [f"v(q_{i})" for i in range(40)] + ["v(clk250)", "i(Vcc)", "i(Vdd)"] + rx_vectors(RX) + list(save)
    lines += tran_control(stop_ns, max_step_ps, name, vectors)
    return "\n".join(lines) + "\n", bits


def rx_vectors(rx, pads=("v(rxp)", "v(rxn)")):
    """The receiver's nodes that the lane benches read (and its pads'), for a receiver at instance path rx."""
    return ([f"v({rx}.{n})" for n in ("vctl", "vref", "ctp", "ctn")] + list(pads)
            + [f"v({rx}.{n})" for n in ("vip", "vin", "pdi_p", "pdi_n", f"xtune.{vcosearch.COARSE_NODE}", "ck25p",
                                         "ck25n", "k2p", "k2n", "ck1g25")])


def tran_control(stop_ns, max_step_ps, name, vectors):
    """The deck's control block: the transient to stop_ns with steps of at most max_step_ps, into name.raw."""
    return [".control", "set filetype=binary", f"tran 1p {stop_ns}n 0 {max_step_ps}p",
            "rusage totiter traniter tranpoints time", f"write {name}.raw {' '.join(vectors)}", ".endc", ".end"]


def rail_nodes(rx=RX, outer=None):
    """The deck's paths of the four switched rails of the receiver at rx. vsw_k leaves the receiver through
    its port (the single lane's div40 sits on it), so its node is the level above's: outer, or by default
    the parent's vsw_k (the single lane's xlane.vsw_k); the others are the receiver's own."""
    outer = f"{rx.rsplit('.', 1)[0]}.vsw_k" if outer is None else outer
    return tuple(outer if r == "vsw_k" else f"{rx}.{r}" for r in RAILS)


def rail_holds(ctx, rx=RX, outer=None):
    """The .ic lines that hold the four switched rails at vcc less the corner's RAIL_DROP_V and the rail
    switches' gates at 0 V (on) through the operating point (the start procedure's item 9); rx is the
    receiver's instance path in the deck, outer the path of its vsw_k (rail_nodes)."""
    rail = ctx.vcc - RAIL_DROP_V.get(ctx.corner, RAIL_DROP_V["tt"])
    return ["* switched rails and rail-switch gates held at their active levels for the operating point",
            ".ic " + " ".join(f"v({n})={rail:.4f}" for n in rail_nodes(rx, outer))
            + " " + " ".join(f"v({rx}.{x}.gsw)=0" for x in RAIL_SWITCHES)]


def initial_conditions(ctx, vlp, rx=RX, outer=None):
    """The lane's starting state (the start procedure's items 1 and 5, in the module's docstring); rx is
    the receiver's (lanerx's) instance path in the deck, outer the path of its vsw_k (rail_nodes).

    - tune's coarse node starts (.ic) at the coarse state vlp (V in volts of vctl: vdd/2 plus the state u
      in volts of vctl - vref), where the open-loop runs put the VCO at 5 GHz: the node's voltage is the
      coarse map's at u (beryl.vcosearch.coarse_map, tune alone at ctx's corner). Its RC is near 2 us, so
      the loop moves it little within the run.
    - Two bench currents hold the VCO ring and the data path off balance for the operating point and
      fall to zero between 10 and 20 ps: from vin to vip (vip high, so cki_p starts high) and from
      ctn to ctp. (An .ic on a ring node instead made every operating-point method fail for the
      whole lane: docs/failures/lane-ic-operating-point.md; a .ic clamps the node, these currents
      only push it.)
    - The clock dividers need nothing here: they sit in their reset state through the operating point
      and start from it when rstdiv falls (deck(); the start procedure's item 8).
    - The switched rails and their switches' gates are held at their active levels through the
      operating point (item 9): rail_holds(ctx).
    """
    u = vlp - 0.5 * ctx.vdd
    node = vcosearch.coarse_map(ctx).node_v(u)
    suffix = "" if rx == RX else "_" + rx.replace(".", "_")
    return [f"* tune's coarse node held at the coarse state {u * 1e3:+.2f} mV of vctl - vref (the coarse map)",
            f".ic v({rx}.xtune.{vcosearch.COARSE_NODE})={node:.5f}", *rail_holds(ctx, rx, outer),
            "* start-up holds (bench): a current from the first node to the second raises the second;",
            "* on for the operating point, zero from 20 ps",
            f"Ihold_vco{suffix} {rx}.vin {rx}.vip {HOLD_PWL.format(amp=HOLD_VCO)}",
            f"Ihold_data{suffix} {rx}.ctn {rx}.ctp {HOLD_PWL.format(amp=HOLD_DATA)}"]


def open_loop(ctx, codes, vlp, kc, lane_mode="full"):
    """The open-loop runs: the whole lane with the pump off (en = 0), so vctl sits at vref, for PRE_NS
    each, from the same start as the closed-loop run. From each: the VCO's frequency f (ip - in after
    1 ns) and the coarse state moved by (5 GHz - f) / kc. The centring search ran the VCO
    alone with 1 to 2 ps steps; the lane runs with up to 3 ps, and the simulated ring's frequency
    moves with the step and the load (a simulator effect, benches/vco.py at tt: code 30 gave 4.991 GHz
    with 2 ps steps and 5.027 GHz with 5 ps), which can be more than the fine path holds. A run more
    than F_TOL from 5 GHz is followed by a second at the moved voltage (MAX_OPEN_RUNS in all).

    The last run also gives the data's phase at the detector (the CTLE's output against the detector's
    clock pdi, ckhalf's output: cki at full rate, cki divided by 2 at half rate; from the mode's
    phase_from_ns to the end, with the transmitter starting at 0), taken back to what it would be
    against a VCO at exactly 5 GHz that started with this one (that run's clock is off by its
    f - 5 GHz, divided by the mode's clock_div at the detector, which the last move of the coarse state
    takes out),
    and the transmitter delay that puts it at LOCK_PHASE. The mode sets the bit time, the runs' length
    and the phase window.

    Returns dict(vlp, f (the last run's), runs [(vlp, f)], phase, coherence, tx_delay); vlp is the coarse
    state in volts of vctl, as initial_conditions takes it."""
    m = mode(lane_mode)
    runs = []
    for k in range(MAX_OPEN_RUNS):
        pre = dict(codes, ic=initial_conditions(ctx, vlp))
        name = f"lane_open{k + 1}"
        text, _ = deck(ctx, pre, int(round(m.pre_ns * 1e-9 / m.ui)) + 2, m.pre_ns, closed=False, name=name,
                       lane_mode=m)
        ctx.run(name, text, minutes=20)
        p = raw.last_plot(ctx.dir / f"{name}.raw", "transient")
        f, _ = frequency(p["time"], p["v(xlane.xrx.vip)"], p["v(xlane.xrx.vin)"], settle=1e-9)
        runs.append((vlp, f))
        new = vlp + (TARGET_HZ - f) / kc
        if abs(new - runs[0][0]) > MAX_TRIM_V:
            raise BenchError(f"the open-loop lane runs at {f / 1e9:.4f} GHz at {vlp:.4f} V, "
                             f"{abs(new - runs[0][0]) * 1e3:.0f} mV of coarse voltage from the centring search's: "
                             "the search does not describe this lane")
        if abs(f - TARGET_HZ) <= F_TOL:
            break
        if k + 1 == MAX_OPEN_RUNS:
            raise BenchError(f"after {MAX_OPEN_RUNS} open-loop runs the lane is still at {f / 1e9:.4f} GHz "
                             f"({vlp:.4f} V): the coarse Kvco given ({kc / 1e6:.0f} MHz/V) does not describe it")
        vlp = new
    phase, r = data_phase(p["time"], p["v(xlane.xrx.ctp)"], p["v(xlane.xrx.ctn)"], p["v(xlane.xrx.pdi_p)"],
                          p["v(xlane.xrx.pdi_n)"], m.ui, m.phase_from_ns * 1e-9, m.pre_ns * 1e-9,
                          drift=2 * (f - TARGET_HZ) / m.clock_div)
    return dict(vlp=new, f=f, runs=runs, phase=phase, coherence=r,
                tx_delay=tx_delay(phase, 0.0, m.ui, LOCK_PHASE))
