* centre_dac steps bench: the DAC's step at each of its nine carries, for monotonicity under mismatch
*
* One centre_dac X1, its output into a bench source at 0.42 V (the VCO's icentre pin near tt's lock
* code), whose current is the reading (> 0: sourced by the DAC); the nine code bits are bench sources at
* 0 or vdd, altered in place; one operating point a code.
* Why the carries alone: each bit steers its own units to icentre or to vss, and the pin is held, so
* the output is the sum of each bit's current in its own state, I(c) = I(0) + sum_k b_k(c) I_k. The
* step from code c to c + 1 then depends only on k, c's lowest zero bit (bits below k fall, bit k
* rises): step_k = I_k - sum_(j<k) I_j. The nine steps from 2^k - 1 to 2^k are therefore every step's
* value, and the smallest of them is the smallest of all 511: benches/centre_dac.sp, which sweeps every
* code, gave the same dac_step_min_lsb, 0.464237, as this deck on the drawn cell's extraction at tt,
* mismatch seed 1, each unit its own instance (signoff/loop.toml's dac sample 1 and a copy of its deck
* with centre_dac.sp's sweep, 2026-12-24; tests/test_loop_decks.py on a stand-in). Twenty operating
* points, where the whole sweep's 512 took 6.4 minutes of CPU on that seed.
*   dac_lsb_ua        (code 511 - code 0) / 511, the sample's end-point LSB
*   dac_step_lsb_K    the step from 2^K - 1 to 2^K, in that LSB, K = 0 .. 8
*   dac_step_min_lsb  the smallest of the nine (above 0: monotonic)
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vo icentre 0 dc 0.42
Vc0 code_0 0 dc 0
Vc1 code_1 0 dc 0
Vc2 code_2 0 dc 0
Vc3 code_3 0 dc 0
Vc4 code_4 0 dc 0
Vc5 code_5 0 dc 0
Vc6 code_6 0 dc 0
Vc7 code_7 0 dc 0
Vc8 code_8 0 dc 0
X1 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icentre vdd 0 centre_dac
.options method=gear

.control
set noaskquit
* readings are copied into the const plot by name, each op's plot destroyed once read (as
* benches/centre_dac.sp)
op
let tmp = v(vdd)
set pl = $curplot
setplot const
let vddv = {$pl}.tmp
destroy $pl
* codes in order: 0, 511, then 2^k - 1 and 2^k for k = 0 .. 8
let codes = vector(20)
let codes[1] = 511
let k = 0
while k < 9
  let codes[2 + 2 * k] = 2^k - 1
  let codes[3 + 2 * k] = 2^k
  let k = k + 1
end
let ic = vector(20)
let n = 0
while n < 20
  let c = codes[n]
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
  let ic[n] = {$pl}.tmp
  destroy $pl
  let n = n + 1
end
let lsb = (ic[1] - ic[0]) / 511
let lsbu = lsb * 1e6
echo "dac_lsb_ua = $&lsbu"
let smin = 1e9
let k = 0
while k < 9
  let s = (ic[3 + 2 * k] - ic[2 + 2 * k]) / lsb
  echo "dac_step_lsb_$&k = $&s"
  if s < smin
    let smin = s
  end
  let k = k + 1
end
echo "dac_step_min_lsb = $&smin"
.endc
.end
