"""The link model's tuning part (tune, of the loop): AC from vctl to the coarse current (tune's low-pass
sits behind its coarse V-to-I, on the output mirror's gate): tau = 1 / (2 pi f_-3dB) of |i(icoarse) /
vctl|; tune's own current ratio M is logged, while m = kvco_coarse / kvco_fine is the VCO's as measured
(beryl.charac.corner).
"""

import math

from ..kit import BenchError, measured

def tune_deck(ctx):
    return f"""* charac tune: the coarse low-pass from vctl to the coarse current, and tune's own current ratio
{ctx.includes(())}
vsup vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
vd vctl vref dc 0 ac 1
vf ifine 0 0.45
vc icoarse 0 0.45
xt vctl vref ifine icoarse vdd 0 tune
.control
dc vd -0.05 0.05 0.05
let gf = (i(vf)[2] - i(vf)[0]) / 0.1
let gc = (i(vc)[2] - i(vc)[0]) / 0.1
let mt = gc / gf
echo "tune_m = $&mt"
ac dec 100 1e3 1e8
let h = abs(i(vc)) / abs(i(vc)[0])
meas ac tune_f3 when h=0.70710678 fall=1
.endc
.end
"""



def tune_from_log(text):
    got = measured(text, ["tune_f3", "tune_m"])
    if not 1e3 < got["tune_f3"] < 1e7:
        raise BenchError(f"tune's low-pass corner {got['tune_f3']:.4g} Hz is not a low-pass")
    return 1.0 / (2 * math.pi * got["tune_f3"]), got["tune_m"]
