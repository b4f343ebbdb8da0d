* ctle bench: small-signal response, input capacitance, current and headroom.
*
* The CTLE (x1) is driven differentially by bench sources at vcm = 0.46 vcc (the bias block's
* value), +-0.5 V AC a side, so v(outp) - v(outn) is the differential gain. Its load is hogge_pd's
* data input: two cml_latch data pairs, one tracking (clock high) and one holding (clock low),
* as hogge_pd's L1 and L3 are in turn, on their own supply; 10 fF of the lane's wire and 4 fF of
* hogge_pd's a side. The CTLE has its own vcc source, so its current is its own.
*
* Figures (from the schematic):
*   ctle_dc_gain_db     differential gain at 1 MHz
*   ctle_peak_db        largest gain, 1 MHz to 40 GHz
*   ctle_fpeak_ghz      where it is
*   ctle_boost_5g_db    gain at 5 GHz less the gain at 1 MHz
*   ctle_gain_5g_db, ctle_gain_8g_db, ctle_gain_20g_db   the gain there
*   ctle_cin_ff         input capacitance of one side at 5 GHz, differential drive
*   ctle_i_ma, ctle_power_mw   the block's current and power from vcc
*   ctle_out_cm_v       vcc less the outputs' common mode at balance
*   ctle_vce_max_v      largest Vce of the four HBTs, in x1 at balance and in x2, a copy held at
*                       +0.4 V DC of differential input (the pad's long-run level, steered)
*   ctle_vbc_max_v      largest Vbc of the four HBTs, same two copies
*   ctle_vds_tail_min_v smallest tail drain voltage, same two copies
.include header.spice
.include cells.spice

vcc vcc 0 {vcc}
vccl vccl 0 {vcc}
vcm cm 0 {0.46*vcc}
vip inp cm dc 0 ac 0.5
vin inn cm dc 0 ac 0.5 180
x1 inp inn outp outn vcc 0 ctle
* a second copy held at +0.4 V DC of differential input, for the headroom when steered
vcc2 vcc2 0 {vcc}
vi2p i2p cm 0.2
vi2n i2n cm -0.2
x2 i2p i2n o2p o2n vcc2 0 ctle
xl21 o2p o2n ckh ckl q21p q21n vccl 0 cml_latch
xl23 o2p o2n ckl ckh q23p q23n vccl 0 cml_latch

* load: hogge_pd's data input and wire
vckh ckh 0 {vcc-0.9}
vckl ckl 0 {vcc-1.2}
xl1 outp outn ckh ckl q1p q1n vccl 0 cml_latch
xl3 outp outn ckl ckh q3p q3n vccl 0 cml_latch
xwp outp 0 cparasitic c=14e-15
xwn outn 0 cparasitic c=14e-15

.control
op
let i_ma = -i(vcc) * 1e3
let p_mw = i_ma * {vcc}
let cm = {vcc} - (v(outp) + v(outn)) / 2
echo ctle_i_ma = "$&i_ma"
echo ctle_power_mw = "$&p_mw"
echo ctle_out_cm_v = "$&cm"
* headroom at balance
let vce = v(x1.c1) - v(x1.e1)
let t = v(x1.c2) - v(x1.e2)
if t > vce
  let vce = t
end
let t = v(outn) - v(x1.c1)
if t > vce
  let vce = t
end
let t = v(outp) - v(x1.c2)
if t > vce
  let vce = t
end
let vbc = v(inp) - v(x1.c1)
let t = v(inn) - v(x1.c2)
if t > vbc
  let vbc = t
end
let t = v(x1.vcb) - v(outn)
if t > vbc
  let vbc = t
end
let t = v(x1.vcb) - v(outp)
if t > vbc
  let vbc = t
end
let vds = v(x1.e1)
let t = v(x1.e2)
if t < vds
  let vds = t
end
* headroom with +0.4 V DC of differential input: x2's inp 0.2 V up, inn 0.2 V down
let t = v(x2.c1) - v(x2.e1)
if t > vce
  let vce = t
end
let t = v(x2.c2) - v(x2.e2)
if t > vce
  let vce = t
end
let t = v(o2n) - v(x2.c1)
if t > vce
  let vce = t
end
let t = v(o2p) - v(x2.c2)
if t > vce
  let vce = t
end
let t = v(i2p) - v(x2.c1)
if t > vbc
  let vbc = t
end
let t = v(i2n) - v(x2.c2)
if t > vbc
  let vbc = t
end
let t = v(x2.vcb) - v(o2n)
if t > vbc
  let vbc = t
end
let t = v(x2.vcb) - v(o2p)
if t > vbc
  let vbc = t
end
let t = v(x2.e1)
if t < vds
  let vds = t
end
let t = v(x2.e2)
if t < vds
  let vds = t
end
echo ctle_vce_max_v = "$&vce"
echo ctle_vbc_max_v = "$&vbc"
echo ctle_vds_tail_min_v = "$&vds"
* small-signal response
ac dec 50 1e6 40e9
let g = vdb(outp,outn)
let pk = vecmax(g)
let n = length(g)
let i = 0
let fp = 0
while i < n
  if g[i] = pk
    let fp = frequency[i] / 1e9
  end
  let i = i + 1
end
meas ac ctle_dc_gain_db find g at=1e6
meas ac ctle_gain_5g_db find g at=5e9
meas ac ctle_gain_8g_db find g at=8e9
meas ac ctle_gain_20g_db find g at=20e9
let yin = -imag(i(vip)) / (2 * pi * 5e9 * 0.5) * 1e15
meas ac ctle_cin_ff find yin at=5e9
let boost = ctle_gain_5g_db - ctle_dc_gain_db
echo ctle_peak_db = "$&pk"
echo ctle_fpeak_ghz = "$&fp"
echo ctle_boost_5g_db = "$&boost"
.endc
.end
