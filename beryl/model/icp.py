"""The charge-pump code per mode from the centring code, as the logic chooses it (rtl/: the same table, held to
this one by a test).

The loop gain Icp R Kpd Kvco_fine spreads by about 1.5 from the slow to the fast corner at one pump code
(1.9 with the ring before its redesign), through the pump's current (Icp goes as 1/RREF, R as the same
rppd, but (vdd - Vgs) falls at slow) and the ring VCO's Kvco (it falls where the devices are slow). The corner also shows in the
centring code that frequency acquisition finds: the slow corner needs a high code, the fast corner a low
one. So the logic picks the pump code from the centring code and the mode: a higher code (a slower VCO)
gets more pump current. Half speed halves the detector's phase per VCO phase (a divide-by-2 feeds the
detector), so it takes about twice the current of full rate for the same bandwidth.

    icp_code(centre_code, half) -> 0..3

The table is the design's, chosen from the model's jitter-transfer bandwidth and timing margin at each
corner and pump code (beryl.model on the parameters that benches/model.py measured from transistor block
simulations, vco, tune and lpf extracted, the loop on the measured tuning paths and the detector's gain at its
lock point). Its figures in the model bench's
runs of 2026-12-25 (signoff sim signoff/lane.toml model at each corner; model; -3 dB bandwidth / peaking, and
the margin at 1e-12 with 300 ppm):

    corner (centring code)   full rate                                 half speed
    fast (178)               code 0: 11.1 MHz / 0.58 dB, margin 0.213  code 2:  9.3 MHz / 0.66 dB
    tt   (286)               code 0:  9.6 MHz / 0.49 dB, margin 0.218  code 3:  9.4 MHz / 0.50 dB
    slow (473)               code 1: 11.3 MHz / 0.35 dB, margin 0.231  code 3:  8.0 MHz / 0.45 dB

(at slow's code 0 the same set gives 7.5 MHz and a margin of 0.194 UI; at fast's code 1, 16.4 MHz; at
fast's half-speed code 3, 11.0 MHz, which the drawn pump's 6 % more current at that code would put near
the row's 12 MHz.)

The pump's codes are 2, 3, 5 and 6 half units (cp's sheet; about 28, 42, 67 and 80 uA at tt): the
redesigned VCO's fine Kvco spreads only 1.13 over the corners, so the slow corner needs about 1.4 times
tt's current, not twice. On the earlier codes of 1, 2, 3 and 4 units the slow corner had 7.1 MHz at
code 0 (margin 0.180, and no wake within 2 us) or 14.4 MHz at code 1 (above 12 MHz); with the half
step its code 1 gives 11.4 MHz. The ring's own noise falls with the bandwidth (1 - H), so each corner
takes the highest code whose bandwidth leaves room under 12 MHz for the drawn pump's 3 to 6.5 % more
current. Half speed takes the highest code under 11 MHz (its code 0 peaks near or above 1 dB at every
corner). The band edges sit half way between the corners' centring codes.
"""

from .params import CENTRE_CODES  # noqa: F401  (the centring code's range, from the one constant)

# the pump's largest code, which rtl/beryl_icp.sv's pull-in gear takes while the sequencer is in LOCK or
# WAKELOCK, in both modes (the table's code in every other state)
PULL_IN_CODE = 3

# (lowest centring code of a band, pump code at full rate, pump code at half speed), bands rising
BANDS = (
    (0, 0, 2),
    (232, 0, 3),
    (381, 1, 3),
)


def icp_code(centre_code, half):
    if isinstance(centre_code, bool) or not isinstance(centre_code, int) or not 0 <= centre_code < CENTRE_CODES:
        raise ValueError(f"centring code {centre_code!r} is not in 0..{CENTRE_CODES - 1}")
    code = None
    for low, full_code, half_code in BANDS:
        if centre_code >= low:
            code = half_code if half else full_code
    return code
