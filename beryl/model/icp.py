"""The charge-pump code per mode from the centring code, as the logic chooses it (rtl/: the same table, held to
this one by a test).

The loop gain Icp R Kpd Kvco_fine spreads by about 1.9 from the slow to the fast corner at one pump code,
mostly through the ring VCO's Kvco (it falls where the devices are slow). The corner also shows in the
centring code that frequency acquisition finds: the slow corner needs a high code, the fast corner a low
one. So the logic picks the pump code from the centring code and the mode: a higher code (a slower VCO)
gets more pump current. Half speed halves the detector's phase per VCO phase (a divide-by-2 feeds the
detector), so it takes about twice the current of full rate for the same bandwidth.

    icp_code(centre_code, half) -> 0..3

The table is the design's, chosen from the model's jitter-transfer bandwidth at each corner and pump code
(beryl.model on the parameters benches/model.py measured from transistor block simulations; model
figures, -3 dB bandwidth / peaking):

    corner (centring code)   full rate, codes 0 1 2 3                 half speed, codes 0 1 2 3
    fast (17)                10.5 / 0.61  21.1  32.2  43.2 MHz        4.6 / 1.17  8.2 / 0.74  11.8  15.3 MHz
    tt   (30)                 7.8 / 0.65  15.4  23.3  31.3 MHz        3.4 / 1.24  6.1  8.7 / 0.60  11.2 MHz
    slow (51)                 5.4  10.4 / 0.45  15.5  20.6 MHz        2.6  4.5  6.3  8.1 / 0.54 MHz

Full rate can only take code 0 at fast and tt (code 1 is above 12 MHz there) and takes code 1 at slow
(code 0 would be 5.4 MHz, twice away from the others); half speed then takes the code nearest the same
8 to 10.5 MHz. The band edges sit half way between the corners' centring codes. The spread over the
three corners and both modes is 10.5 / 7.8 = 1.36: the pump's 25 uA steps are too coarse for 1.3.

The table was chosen on the six-bit centring DAC (codes 0 .. 63, the corners' codes above in its steps).
The nine-bit DAC has the same full scale and offset, its code 8 c giving the six-bit code c's current, so
the bands keep their frequencies with their thresholds x 8 (24 -> 192, 41 -> 328); the table is to be
chosen again on the nine-bit DAC's figures.
"""

from .params import CENTRE_CODES  # noqa: F401  (the centring code's range, from the one constant)

# the pump's largest code, which rtl/beryl_icp.sv's pull-in gear takes while the sequencer is in LOCK or
# WAKELOCK, in both modes (the table's code in every other state)
PULL_IN_CODE = 3

# (lowest centring code of a band, pump code at full rate, pump code at half speed), bands rising
BANDS = (
    (0, 0, 1),
    (192, 0, 2),
    (328, 1, 3),
)


def icp_code(centre_code, half):
    if isinstance(centre_code, bool) or not isinstance(centre_code, int) or not 0 <= centre_code < CENTRE_CODES:
        raise ValueError(f"centring code {centre_code!r} is not in 0..{CENTRE_CODES - 1}")
    code = None
    for low, full_code, half_code in BANDS:
        if centre_code >= low:
            code = half_code if half else full_code
    return code
