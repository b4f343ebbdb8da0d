"""The link model's pump part (cp, of the loop): operating points, vctl held at vdd/2: UP on, DN on and idle
at codes 0..3 (inputs at level L, common mode 0.7 V, 0.2 V single-ended swing, as benches/cp.sp):
icp_up = I(UP on) - I(idle), icp_dn = I(idle) - I(DN on), i_idle.
"""

from . import common
from ..kit import BenchError, measured
from ..model.params import ICP_CODES

L_CM, L_SW = 0.7, 0.1


def l_levels(up, dn):
    hi, lo = L_CM + L_SW, L_CM - L_SW
    return {"upp": hi if up else lo, "upn": lo if up else hi, "dnp": hi if dn else lo, "dnn": lo if dn else hi}


def cp_deck(ctx):
    lines = ["* charac cp: the pump's currents at every code, vctl held at vdd/2", ctx.includes(()),
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}", "vi0 icp_0 0 0", "vi1 icp_1 0 0",
             "vupp upp 0 0", "vupn upn 0 0", "vdnp dnp 0 0", "vdnn dnn 0 0",
             "xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd 0 cp", "vhold vctl 0 {vdd/2}", ".control"]
    for code in range(ICP_CODES):
        b0, b1 = common.bits(code, 2)
        lines += [f"alter vi0 dc = {b0 * ctx.vdd}", f"alter vi1 dc = {b1 * ctx.vdd}"]
        for tag, up, dn in (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            lines += [f"alter v{n} dc = {v}" for n, v in l_levels(up, dn).items()]
            lines += ["op", "let ip = i(vhold)", f'echo "cp_{tag}_{code} = $&ip"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cp_from_log(text):
    got = measured(text, [f"cp_{t}_{c}" for c in range(ICP_CODES) for t in ("idle", "up", "dn")])
    up = [got[f"cp_up_{c}"] - got[f"cp_idle_{c}"] for c in range(ICP_CODES)]
    dn = [got[f"cp_idle_{c}"] - got[f"cp_dn_{c}"] for c in range(ICP_CODES)]
    idle = [got[f"cp_idle_{c}"] for c in range(ICP_CODES)]
    if not all(u > 0 for u in up) or not all(d > 0 for d in dn):
        raise BenchError(f"the pump does not pump: UP {up}, DN {dn}")
    if any(b <= a for a, b in zip(up, up[1:])):
        raise BenchError(f"the pump's UP current does not rise with the code: {up}")
    return up, dn, idle
