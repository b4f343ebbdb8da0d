* centre_dac bench: the DAC's current at every code, and its settling after a code step
*
* One centre_dac X1 (transistors, schematic), its output into a bench source at 0.42 V
* (the VCO's icentre pin near tt's lock code), whose current is the reading (> 0: sourced by the
* DAC). The nine code bits are bench sources at 0 or vdd, set from one parameter, code, or in the
* sweep altered in place; one operating point per code, 0 to 511 (about 5 s a corner on the schematic).
*   dac_i0_ua         current at code 0 (the always-on part)
*   dac_ifs_ua        current at code 511
*   dac_lsb_ua        (code 511 - code 0) / 511
*   dac_dnl_max_lsb   the largest |step - 1 LSB| in LSB over the 511 steps
*   dac_step_min_lsb  the smallest step in LSB (above 0: monotonic)
*   dac_inl_max_lsb   the largest |current - end-point line| in LSB
*   dac_out_lo_pct    current at code 511 with the pin at 0.30 V, in % of that at 0.42 V
*   dac_out_hi_pct    the same with the pin at 0.70 V (output compliance: the pin's top at slow)
*   dac_ivdd_ua       vdd current at code 511, output included
*   dac_ivdd_0_ua     vdd current at code 0 (steered units: the same as at 511)
* A transient (gear integration: docs/failures/centre_dac-trap-integration-drift.md), the pin at
* 0.42 V, the code stepped at 1 us from 256 to 255 (all nine bits change; the largest disturbance of
* the filtered gate node) and, in a second run, from 0 to 256 (the search's first step up):
*   dac_kick_lsb_100ns  (i - i_final) / LSB 100 ns after the 256 -> 255 step (i_final at 5 us)
*   dac_kick_lsb_1us    the same 1 us after it
*   dac_msb_err_lsb_100ns, dac_msb_err_lsb_1us   the same for the 0 -> 256 step
.include header.spice
.include cells.spice

.param code=0 vo=0.42 ca=256 cb=255
Vdd vdd 0 {vdd}
Vo icentre 0 dc {vo}
* bit k of code: floor(code / 2^k) - 2 floor(code / 2^(k+1)); in the transient, bit k of ca before
* 1 us and of cb after
Vc0 code_0 0 dc {vdd*(floor(code/1)-2*floor(code/2))} pwl(0 {vdd*(floor(ca/1)-2*floor(ca/2))} 1u {vdd*(floor(ca/1)-2*floor(ca/2))} 1.0001u {vdd*(floor(cb/1)-2*floor(cb/2))})
Vc1 code_1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {vdd*(floor(ca/2)-2*floor(ca/4))} 1u {vdd*(floor(ca/2)-2*floor(ca/4))} 1.0001u {vdd*(floor(cb/2)-2*floor(cb/4))})
Vc2 code_2 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {vdd*(floor(ca/4)-2*floor(ca/8))} 1u {vdd*(floor(ca/4)-2*floor(ca/8))} 1.0001u {vdd*(floor(cb/4)-2*floor(cb/8))})
Vc3 code_3 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {vdd*(floor(ca/8)-2*floor(ca/16))} 1u {vdd*(floor(ca/8)-2*floor(ca/16))} 1.0001u {vdd*(floor(cb/8)-2*floor(cb/16))})
Vc4 code_4 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 {vdd*(floor(ca/16)-2*floor(ca/32))} 1u {vdd*(floor(ca/16)-2*floor(ca/32))} 1.0001u {vdd*(floor(cb/16)-2*floor(cb/32))})
Vc5 code_5 0 dc {vdd*(floor(code/32)-2*floor(code/64))} pwl(0 {vdd*(floor(ca/32)-2*floor(ca/64))} 1u {vdd*(floor(ca/32)-2*floor(ca/64))} 1.0001u {vdd*(floor(cb/32)-2*floor(cb/64))})
Vc6 code_6 0 dc {vdd*(floor(code/64)-2*floor(code/128))} pwl(0 {vdd*(floor(ca/64)-2*floor(ca/128))} 1u {vdd*(floor(ca/64)-2*floor(ca/128))} 1.0001u {vdd*(floor(cb/64)-2*floor(cb/128))})
Vc7 code_7 0 dc {vdd*(floor(code/128)-2*floor(code/256))} pwl(0 {vdd*(floor(ca/128)-2*floor(ca/256))} 1u {vdd*(floor(ca/128)-2*floor(ca/256))} 1.0001u {vdd*(floor(cb/128)-2*floor(cb/256))})
Vc8 code_8 0 dc {vdd*(floor(code/256)-2*floor(code/512))} pwl(0 {vdd*(floor(ca/256)-2*floor(ca/512))} 1u {vdd*(floor(ca/256)-2*floor(ca/512))} 1.0001u {vdd*(floor(cb/256)-2*floor(cb/512))})
X1 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icentre vdd 0 centre_dac
.options method=gear

.control
set noaskquit
* Every analysis makes a new plot: readings are copied into the const plot by name
* ('let ic[c] = {$pl}.tmp'), as the cp bench does.
setplot const
let ic = vector(512)
* the code sweep: one operating point a code, each op's plot destroyed once read (ngspice's
* control loops slow down with every plot kept); the nine bits' sources altered in place (alter: no
* reparse, where alterparam and reset took about 1 s a code)
op
let tmp = v(vdd)
set pl = $curplot
setplot const
let vddv = {$pl}.tmp
destroy $pl
let c = 0
while c < 512
  let bk = vddv * (floor(c / 1) - 2 * floor(c / 2))
  alter vc0 dc = $&bk
  let bk = vddv * (floor(c / 2) - 2 * floor(c / 4))
  alter vc1 dc = $&bk
  let bk = vddv * (floor(c / 4) - 2 * floor(c / 8))
  alter vc2 dc = $&bk
  let bk = vddv * (floor(c / 8) - 2 * floor(c / 16))
  alter vc3 dc = $&bk
  let bk = vddv * (floor(c / 16) - 2 * floor(c / 32))
  alter vc4 dc = $&bk
  let bk = vddv * (floor(c / 32) - 2 * floor(c / 64))
  alter vc5 dc = $&bk
  let bk = vddv * (floor(c / 64) - 2 * floor(c / 128))
  alter vc6 dc = $&bk
  let bk = vddv * (floor(c / 128) - 2 * floor(c / 256))
  alter vc7 dc = $&bk
  let bk = vddv * (floor(c / 256) - 2 * floor(c / 512))
  alter vc8 dc = $&bk
  op
  let tmp = i(vo)
  set pl = $curplot
  setplot const
  let ic[c] = {$pl}.tmp
  destroy $pl
  let c = c + 1
end
let lsb = (ic[511] - ic[0]) / 511
let steps = (ic[1, 511] - ic[0, 510]) / lsb
let dnl = vecmax(abs(steps - 1))
let smin = vecmin(steps)
let line = ic[0] + lsb * vector(512)
let inl = vecmax(abs(ic - line)) / lsb
let i0 = ic[0] * 1e6
let ifs = ic[511] * 1e6
let lsbu = lsb * 1e6
echo "dac_i0_ua = $&i0"
echo "dac_ifs_ua = $&ifs"
echo "dac_lsb_ua = $&lsbu"
echo "dac_dnl_max_lsb = $&dnl"
echo "dac_step_min_lsb = $&smin"
echo "dac_inl_max_lsb = $&inl"
* code 0: supply current
alterparam code=0
reset
op
let tmp2 = -i(vdd) * 1e6
set pl = $curplot
setplot const
let idd0 = {$pl}.tmp2
echo "dac_ivdd_0_ua = $&idd0"
* code 511: output compliance and supply current
alterparam code=511
reset
op
let tmp = i(vo)
let tmp2 = -i(vdd) * 1e6
set pl = $curplot
setplot const
let ia = {$pl}.tmp
let idd = {$pl}.tmp2
echo "dac_ivdd_ua = $&idd"
alterparam vo=0.30
reset
op
let tmp = i(vo)
set pl = $curplot
setplot const
let lo = 100 * {$pl}.tmp / ia
alterparam vo=0.70
reset
op
let tmp = i(vo)
set pl = $curplot
setplot const
let hi = 100 * {$pl}.tmp / ia
echo "dac_out_lo_pct = $&lo"
echo "dac_out_hi_pct = $&hi"
* settling after a code step: 256 -> 255, then 0 -> 256
alterparam vo=0.42
alterparam ca=256
alterparam cb=255
reset
tran 1n 5u 0 5n
meas tran ia1 find i(vo) at=1.1u
meas tran ib1 find i(vo) at=2u
meas tran iz1 find i(vo) at=5u
let k100 = (ia1 - iz1) / const.lsb
let k1u = (ib1 - iz1) / const.lsb
echo "dac_kick_lsb_100ns = $&k100"
echo "dac_kick_lsb_1us = $&k1u"
alterparam ca=0
alterparam cb=256
reset
tran 1n 5u 0 5n
meas tran ia2 find i(vo) at=1.1u
meas tran ib2 find i(vo) at=2u
meas tran iz2 find i(vo) at=5u
let m100 = (ia2 - iz2) / const.lsb
let m1u = (ib2 - iz2) / const.lsb
echo "dac_msb_err_lsb_100ns = $&m100"
echo "dac_msb_err_lsb_1us = $&m1u"
.endc
.end
