"""Stated parameter sets for the logic bench (tests/cases/logic_*.json), written by this script:
`python3 tests/cases/logic_sets.py` writes them again. They are stated, not measured: the logic
bench's nominal cases take their sets from the block simulations (beryl.charac.corner.measure) at each
corner; these serve the off-nominal cases, the tests, and work before that characterisation runs.

Where each nominal figure comes from (docs/block-benches.md, transistor schematic, and the vco and
term benches' logs at tt):
- term: r_rep(code) = 1 / (G0 + code dG), the replica (one slice, 8 x a leg) from the term block's
  code sweep rdiff at codes 0 and 31 (116.2 / 86.2 ohm tt, 128.8 / 96.2 slow, 104.7 / 76.5 fast;
  circuits/term.spice), conductance linear in the code; rdiff = r_rep / 4. r_ext = 397 ohm (the
  bench precision resistor). cmp_offset 0: the StrongARM's offset, 2.4 uV at tt, is under 0.001 of
  the ratio. The crossings this gives (15 tt, 27 slow, 4 fast) are the term bench's codes.
- vco: figures of the six-bit centring DAC's vco bench, put on the nine-bit DAC's codes: its code 8 c
  gives the six-bit code c's current (the same full scale and offset; centre_dac's sheet), so a
  six-bit code c is the nine-bit code 8 c here with the same f0. At tt the vco bench's centring
  search (six-bit codes 16, 24, 28, 30, 31, 32, here 128, 192, 224, 240, 248, 256: 4.3454 to
  5.0838 GHz, vctl = vlp = vref); at slow and fast the code found (51, 17, here 408, 136) with the
  coarse node's offset at 5 GHz (vlp - vref -10.3 / +6.5 mV times Kvco_coarse) and a step of 33 /
  63 MHz per six-bit code (the six-bit DAC's range of steps over the corners), 4.125 / 7.875 MHz per
  nine-bit code, taken as linear over the codes 0 .. 511. kvco_fine 310.8 / 245.1 /
  380.4 MHz/V (vco bench); kvco_coarse = m kvco_fine, m = 5.09 at tt (vco bench), 5.20 slow and
  5.18 fast (tune bench).
- loop: icp_up, icp_dn per code (cp bench); r and the pole with the pump's capacitance (lpf bench:
  c_ripple = 1 / (2 pi r f_pole)); tau = 1 / (2 pi f_lp) (tune bench's low-pass corner).
  full rate: kpd = pd_icp_per_ui_weighted (hogge_pd bench); eye_ui = the bench's error-free run of
  phases about its centre (to its 0.125 UI grid); lock_ui from the pump's DN weighting against the
  detector's: i / Icp = (pd_k - Idn / Iup) x (DN duty, about 0.5) at the eye centre, so lock_ui =
  -i / (Icp kpd): +0.010 tt, -0.053 slow, +0.019 fast. half speed: not measured; stated equal to
  full rate.
- extra: sa_tcq_s (sa_comp bench, rising, with its second comparator's input at +-5 mV: the deck runs it at
  +-20 mV since 2026-12-24, 1.05 ns at tt, so these are the slower, small-input figures), pfd_reset_s (pfd bench).

Off-nominal sets, each the tt set with one change, named by what it states:
- logic_cal_above: r_ext = 300 ohm, below the replica at every code (cmp = 1 at every code).
- logic_cal_below: r_ext = 600 ohm, above the replica at every code (cmp = 0 at every code).
- logic_vco_low: every f0 1.6 GHz lower, so that the top code 511 (extrapolated 4.97 GHz) is below
  5 GHz.
- logic_noloop: kvco_fine 1 MHz/V and kvco_coarse 5 MHz/V, a loop too weak to pull the centring
  residual (+2.5 MHz at code 242, -3.3 MHz at 241; the loop's hold range at the pull-in gear's pump
  code about 0.6 MHz): the loop can't lock.
"""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from beryl.model.params import CENTRE_CODES  # noqa: E402

TOP = CENTRE_CODES - 1
SIX_TO_NINE = 8          # the nine-bit code 8 c carries the six-bit code c's current
NOTE = "stated set, written by tests/cases/logic_sets.py (its docstring says where each figure comes from)"


def term(r0, r31, r_ext=397.0):
    g0, g31 = 1 / r0, 1 / r31
    rep = [round(1 / (g0 + c * (g31 - g0) / 31), 3) for c in range(32)]
    return {"r_ext": r_ext, "r_rep": rep, "rdiff": [round(r / 4, 3) for r in rep], "cmp_offset": 0.0}


def loop(up, dn, r, pole, lp, m, kpd, lock, eye):
    det = {"kpd": kpd, "lock_ui": lock, "eye_ui": eye}
    return {"icp_up": [u * 1e-6 for u in up], "icp_dn": [d * 1e-6 for d in dn], "r": r,
            "c_ripple": 1 / (2 * math.pi * r * pole), "tau": 1 / (2 * math.pi * lp), "m": m,
            "full": det, "half": dict(det)}


def nominal():
    tt = {
        "corner": "tt", "vdd": 1.2, "vcc": 2.5, "temp": 27.0,
        "term": term(116.2 * 4, 86.2 * 4),
        "vco": {"codes": [SIX_TO_NINE * c for c in (16, 24, 28, 30, 31, 32)],
                "f0": [4.3454e9, 4.7133e9, 4.8981e9, 4.9909e9, 5.0373e9, 5.0838e9],
                "kvco_fine": 310.8e6, "kvco_coarse": 5.09 * 310.8e6, "v_range": 0.3},
        "loop": loop([26.9621, 52.4455, 76.5857, 99.2496], [16.7737, 32.5682, 47.4564, 61.4319],
                     3307.57, 101.599e6, 150.125e3, 5.09, 0.678821, 0.0099, [-0.4375, 0.4375]),
        "extra": {"note": NOTE, "sa_tcq_s": 1.2505e-9, "pfd_reset_s": 174.9e-12},
    }
    slow_f51 = 5.0e9 + 1e-3 * 10.3 * 5.20 * 245.1e6
    slow = {
        "corner": "slow", "vdd": 1.14, "vcc": 2.375, "temp": 100.0,
        "term": term(128.8 * 4, 96.2 * 4),
        "vco": {"codes": [0, TOP], "f0": [slow_f51 - 51 * 33e6, slow_f51 + (TOP / SIX_TO_NINE - 51) * 33e6],
                "kvco_fine": 245.1e6, "kvco_coarse": 5.20 * 245.1e6, "v_range": 0.3},
        "loop": loop([21.6986, 42.0363, 61.065, 78.6697], [13.4632, 26.085, 37.954, 49.0745],
                     3677.94, 84.5294e6, 122.607e3, 5.20, 0.568624, -0.0528, [-0.375, 0.375]),
        "extra": {"note": NOTE, "sa_tcq_s": 1.8863e-9, "pfd_reset_s": 252.4e-12},
    }
    fast_f17 = 5.0e9 - 1e-3 * 6.5 * 5.18 * 380.4e6
    fast = {
        "corner": "fast", "vdd": 1.26, "vcc": 2.625, "temp": 0.0,
        "term": term(104.7 * 4, 76.5 * 4),
        "vco": {"codes": [0, TOP], "f0": [fast_f17 - 17 * 63e6, fast_f17 + (TOP / SIX_TO_NINE - 17) * 63e6],
                "kvco_fine": 380.4e6, "kvco_coarse": 5.18 * 380.4e6, "v_range": 0.3},
        "loop": loop([33.8057, 65.7533, 96.0147, 124.522], [21.2086, 41.1054, 59.7101, 77.013],
                     2973.56, 122.751e6, 185.44e3, 5.18, 0.600071, 0.0194, [-0.4375, 0.4375]),
        "extra": {"note": NOTE, "sa_tcq_s": 0.9135e-9, "pfd_reset_s": 125.5e-12},
    }
    return {"tt": tt, "slow": slow, "fast": fast}


def off_nominal(tt):
    sets = {}
    s = json.loads(json.dumps(tt))
    s["term"]["r_ext"] = 300.0
    s["extra"]["states"] = "r_ext 300 ohm: the replica is above target at every trim code"
    sets["cal_above"] = s
    s = json.loads(json.dumps(tt))
    s["term"]["r_ext"] = 600.0
    s["extra"]["states"] = "r_ext 600 ohm: the replica is below target at every trim code"
    sets["cal_below"] = s
    s = json.loads(json.dumps(tt))
    s["vco"]["f0"] = [f - 1.6e9 for f in s["vco"]["f0"]]
    s["extra"]["states"] = "every f0 1.6 GHz lower: no centring code reaches 5 GHz"
    sets["vco_low"] = s
    s = json.loads(json.dumps(tt))
    s["vco"]["kvco_fine"] = 1e6
    s["vco"]["kvco_coarse"] = 5e6
    s["extra"]["states"] = "kvco_fine 1 MHz/V, kvco_coarse 5 MHz/V: a loop too weak to lock"
    sets["noloop"] = s
    return sets


def texts():
    """{file name: JSON text} of every stated set."""
    sets = nominal()
    sets.update(off_nominal(sets["tt"]))
    return {f"logic_{name}.json": json.dumps(data, indent=1) + "\n" for name, data in sets.items()}


def main(folder=HERE):
    for name, text in texts().items():
        (Path(folder) / name).write_text(text)


if __name__ == "__main__":
    main()
