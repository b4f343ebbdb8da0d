"""The charge-pump code per mode, as the logic chooses it (rtl/: the same table, held to this one by a test).

The loop gain Icp R Kpd Kvco_fine spreads by about 1.9 from the slow to the fast corner at one pump code,
mostly through the ring VCO's Kvco (it falls where the devices are slow). The corner also shows in the
centring code that frequency acquisition finds: the slow corner needs a high code, the fast corner a low
one. So the logic picks the pump code from the centring code and the mode: a higher code (a slower VCO)
gets more pump current. Half speed halves the detector's phase per VCO phase (a divide-by-2 feeds the
detector), so it takes about twice the current of full rate for the same bandwidth.

    icp_code(centre_code, half) -> 0..3

The thresholds are the design's, chosen from the model's jitter-transfer bandwidth at each corner and code
(benches/model.py prints it); they are not a measurement.
"""

CENTRE_CODES = 64

# (lowest centring code of a band, pump code at full rate, pump code at half speed), bands rising
BANDS = (
    (0, 0, 1),
    (40, 1, 3),
)


def icp_code(centre_code, half):
    if isinstance(centre_code, bool) or not isinstance(centre_code, int) or not 0 <= centre_code < CENTRE_CODES:
        raise ValueError(f"centring code {centre_code!r} is not in 0..{CENTRE_CODES - 1}")
    code = None
    for low, full_code, half_code in BANDS:
        if centre_code >= low:
            code = half_code if half else full_code
    return code
