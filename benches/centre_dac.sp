* centre_dac bench: the DAC's current at every code
*
* One centre_dac X1 (transistors, schematic), its output into a bench source at 0.42 V
* (the VCO's icentre pin at mid-code, tt), whose current is the reading (> 0: sourced by the
* DAC). The code bits are bench sources at 0 or vdd; one operating point per code, 0 to 63.
*   dac_i0_ua         current at code 0 (the always-on part)
*   dac_ifs_ua        current at code 63
*   dac_lsb_ua        (code 63 - code 0) / 63
*   dac_dnl_max_lsb   the largest |step - 1 LSB| in LSB over the 63 steps
*   dac_step_min_lsb  the smallest step in LSB (above 0: monotonic)
*   dac_inl_max_lsb   the largest |current - end-point line| in LSB
*   dac_out_lo_pct    current at code 63 with the pin at 0.30 V, in % of that at 0.42 V
*   dac_out_hi_pct    the same with the pin at 0.60 V (output compliance)
*   dac_ivdd_ua       vdd current at code 63, output included
.include header.spice
.include cells.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 vo=0.42
Vdd vdd 0 {vdd}
Vo icentre 0 dc {vo}
Vc0 code_0 0 dc {vdd*b0}
Vc1 code_1 0 dc {vdd*b1}
Vc2 code_2 0 dc {vdd*b2}
Vc3 code_3 0 dc {vdd*b3}
Vc4 code_4 0 dc {vdd*b4}
Vc5 code_5 0 dc {vdd*b5}
X1 code_0 code_1 code_2 code_3 code_4 code_5 icentre vdd 0 centre_dac

.control
set noaskquit
* Every analysis makes a new plot: readings are copied into the const plot by name
* ('let ic[c] = {$pl}.tmp'), as the cp bench does.
setplot const
let ic = vector(64)
let c = 0
while c < 64
  let r = c
  let b = 0
  while b < 6
    let bit = r % 2
    let r = (r - bit) / 2
    if b = 0
      alterparam b0=$&bit
    end
    if b = 1
      alterparam b1=$&bit
    end
    if b = 2
      alterparam b2=$&bit
    end
    if b = 3
      alterparam b3=$&bit
    end
    if b = 4
      alterparam b4=$&bit
    end
    if b = 5
      alterparam b5=$&bit
    end
    let b = b + 1
  end
  reset
  op
  let tmp = i(vo)
  set pl = $curplot
  setplot const
  let ic[c] = {$pl}.tmp
  let c = c + 1
end
let lsb = (ic[63] - ic[0]) / 63
let steps = (ic[1, 63] - ic[0, 62]) / lsb
let dnl = vecmax(abs(steps - 1))
let smin = vecmin(steps)
let line = ic[0] + lsb * vector(64)
let inl = vecmax(abs(ic - line)) / lsb
let i0 = ic[0] * 1e6
let ifs = ic[63] * 1e6
let lsbu = lsb * 1e6
echo "dac_i0_ua = $&i0"
echo "dac_ifs_ua = $&ifs"
echo "dac_lsb_ua = $&lsbu"
echo "dac_dnl_max_lsb = $&dnl"
echo "dac_step_min_lsb = $&smin"
echo "dac_inl_max_lsb = $&inl"
* code 63 is still set: output compliance and supply current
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
alterparam vo=0.60
reset
op
let tmp = i(vo)
set pl = $curplot
setplot const
let hi = 100 * {$pl}.tmp / ia
echo "dac_out_lo_pct = $&lo"
echo "dac_out_hi_pct = $&hi"
.endc
.end
