* cml2cmos bench: the 1.25 GHz clock at level C and 1.25 Gb/s data at level D, each into one
* cml2cmos loaded as in the lane; delay, duty cycle, data-dependent delay spread, supply currents.
* Written by benches/stimulus/cml.py from benches/stimulus/cml2cmos.template.sp; edit those.
*
* Clock instance xck: PULSE with 50 ps edges (0-100%), 0.3 V a side around vcc - 1.05 V (level C),
*   inp - inn crossing upwards at 1.0 ns + k x 800 ps and downwards 400 ps later (50 % duty).
* Data instance xdat: bits 40..63 of beryl.measure.prbs.prbs7(127), made by
*   pwl(bits, ui=800e-12, edge=50e-12, high=0.15, low=-0.15, t0=1.2e-9, idle=-0.15)
*   (and the complement for inn) around vcc - 0.15 V (level D): an edge at 1.2 ns + n x 800 ps
*   wherever bit n differs from bit n-1.
* Loads: each output carries 10 fF of wire and 5 fF for a demux15 input (cparasitic). Each
* instance has its own vcc and vdd sources, so the currents are the clock instance's alone.
*
* Figures (clock instance unless named _data):
*   c2c_delay_rise_ps   mean delay, input's upward crossing to out crossing vdd/2 upwards
*   c2c_delay_fall_ps   the same for downward crossings
*   c2c_duty_pct        out's high time / period, mean over six periods (input 50.0 %)
*   c2c_duty_err_pct    |c2c_duty_pct - 50|
*   c2c_delay_data_ps   data instance: mean delay over its edges
*   c2c_spread_data_ps  data instance: largest minus smallest delay over its edges (pattern-
*                       dependent delay, rise and fall together)
*   c2c_out_low_v, c2c_out_high_v   out's lowest and highest level (clock instance, last 4 ns)
*   c2c_vcc_ua, c2c_vdd_ua          mean supply currents over whole periods (clock instance)
*   c2c_power_uw        vcc x c2c_vcc_ua + vdd x c2c_vdd_ua
.include header.spice
.include cells.spice

vcc1 vcc1 0 {vcc}
vdd1 vdd1 0 {vdd}
vcc2 vcc2 0 {vcc}
vdd2 vdd2 0 {vdd}

* clock, level C
vccm ccm 0 {vcc-1.05}
vckp ckp ccm PULSE(-0.15 0.15 975p 50p 50p 350p 800p)
vckn ckn ccm PULSE(0.15 -0.15 975p 50p 50p 350p 800p)
xck ckp ckn ock vcc1 vdd1 0 cml2cmos
xwck ock 0 cparasitic c=10f
xlck ock 0 cparasitic c=5f

* data, level D
vdcm dcm 0 {vcc-0.15}
vdp dp dcm PWL(
@PWLP@
+ )
vdn dn dcm PWL(
@PWLN@
+ )
xdat dp dn odat vcc2 vdd2 0 cml2cmos
xwd odat 0 cparasitic c=10f
xld odat 0 cparasitic c=5f

.save v(ckp) v(ckn) v(ock) v(dp) v(dn) v(odat) i(vcc1) i(vdd1) v(vdd1) v(vcc1)
.options reltol=1e-3
.control
tran 1p 21n 0 5p
meas tran vddv avg v(vdd1) from=2.6n to=7.4n
meas tran vccv avg v(vcc1) from=2.6n to=7.4n
let th = vddv / 2
let sr = 0
let sf = 0
let sd = 0
let k = 2
while k < 8
  let t1 = 1.0e-9 + 800e-12*k
  let t2 = t1 + 400e-12
  let tr = -1
  let tf = -1
  meas tran tr when v(ock)=$&th rise=1 td=$&t1
  meas tran tf when v(ock)=$&th fall=1 td=$&t2
  let sr = sr + tr - t1
  let sf = sf + tf - t2
  let sd = sd + tf - tr
  let k = k + 1
end
let c2c_delay_rise_ps = sr / 6 * 1e12
let c2c_delay_fall_ps = sf / 6 * 1e12
let c2c_duty_pct = sd / 6 / 800e-12 * 100
let c2c_duty_err_pct = abs(c2c_duty_pct - 50)
compose bits values @BITS@
let n = length(bits)
let dsum = 0
let dmin = 1
let dmax = 0
let nedge = 0
let j = 1
while j < n
  if bits[j] <> bits[j-1]
    let te = 1.2e-9 + 800e-12*j
    let tx = -1
    meas tran tx when v(odat)=$&th cross=1 td=$&te
    let d = tx - te
    let dsum = dsum + d
    let nedge = nedge + 1
    if d < dmin
      let dmin = d
    end
    if d > dmax
      let dmax = d
    end
  end
  let j = j + 1
end
let c2c_delay_data_ps = dsum / nedge * 1e12
let c2c_spread_data_ps = (dmax - dmin) * 1e12
meas tran olo min v(ock) from=17n to=21n
meas tran ohi max v(ock) from=17n to=21n
meas tran icc avg i(vcc1) from=2.6n to=7.4n
meas tran idd avg i(vdd1) from=2.6n to=7.4n
let c2c_out_low_v = olo
let c2c_out_high_v = ohi
let c2c_vcc_ua = -icc * 1e6
let c2c_vdd_ua = -idd * 1e6
let c2c_power_uw = vccv * c2c_vcc_ua + vddv * c2c_vdd_ua
print c2c_delay_rise_ps c2c_delay_fall_ps c2c_duty_pct c2c_duty_err_pct c2c_delay_data_ps c2c_spread_data_ps c2c_out_low_v c2c_out_high_v c2c_vcc_ua c2c_vdd_ua c2c_power_uw
.endc
.end
