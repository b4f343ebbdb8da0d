"""The link model's loop-filter part (lpf, of the loop): AC impedance of the loop node as the lane draws
it: lpf, cp (code 1, en = 1, inputs idle), tune's input and 6 fF of wire (lane.spice):
r = |Z(1 kHz)|, c_ripple = 1 / (2 pi r f_-3dB).
"""

import math

from .cp import l_levels
from ..kit import BenchError, measured

def lpf_deck(ctx):
    up = l_levels(0, 0)
    return f"""* charac lpf: the loop node's impedance as the lane draws it (lpf, cp, tune's input, wire)
{ctx.includes(())}
vsup vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
iac 0 vctl dc 0 ac 1
xlpf vctl vref 0 lpf
cw vctl 0 {{6e-15*cap_cpara}}
vupp upp 0 {up['upp']}
vupn upn 0 {up['upn']}
vdnp dnp 0 {up['dnp']}
vdnn dnn 0 {up['dnn']}
ven en 0 {{vdd}}
vi0 icp_0 0 {{vdd}}
vi1 icp_1 0 0
xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd 0 cp
vf ifine 0 0.45
vc icoarse 0 0.45
xt vctl vref ifine icoarse vdd 0 tune
.control
ac dec 100 1e3 1e10
let z = abs(v(vctl))
meas ac lpf_r find z at=1e3
let lim = lpf_r / sqrt(2)
meas ac lpf_f3 when z=lim fall=1
.endc
.end
"""



def lpf_from_log(text):
    got = measured(text, ["lpf_r", "lpf_f3"])
    r, f3 = got["lpf_r"], got["lpf_f3"]
    if not (500 < r < 50e3 and 1e6 < f3 < 1e10):
        raise BenchError(f"the loop node is not an RC: R {r:.4g} ohm, pole {f3:.4g} Hz")
    return r, 1.0 / (2 * math.pi * r * f3)
