* demux15 bench: eight 1.25 Gb/s lanes carrying a known PRBS7, ck1g25 from a bench source; checks
* every word bit against the stream sent, scans the inputs' setup and hold, and prints the timing
* the word gives the logic. Written by benches/stimulus/demux15.py from its template; edit those.
*
* Stimulus: the serial stream b = beryl.measure.prbs.prbs7(127), repeated; lane k carries
*   d_k(n) = b[(8n + k) mod 127], n = 0 .. 26 (d_k the k-th bit of each group of eight, as in the
*   lane), 0 / vdd with 50 ps edges (0-100 %). Bit n is centred on the rising edge n of ck1g25:
*   ck1g25 is a PULSE 0 to vdd with 50 ps edges, crossing vdd/2 upwards at 1.0 ns + n x 800 ps and
*   downwards 400 ps later; the data edges sit at those downward crossings.
* Input scan (bits 11 .. 20, words 3 and 4): where a lane's bits differ, an edge is moved so that
*   bit e keeps only s of setup before the rising edge e at the pin (skind = 1, sval = s) or bit e-1
*   keeps only h of hold after the rising edge e-1 (skind = 2, sval = h); s runs 200 .. -150 ps and
*   h 300 .. -50 ps. Every other bit (skind = 0) is nominal and counts in dmx15_errors.
* Divider start state (.ic, ck1g25 low at t = 0): div_qa = 0, div_qb = 0, div_qc = vdd. Then ld
*   rises after the rising edges n = 0, 5, 10, ... of ck1g25; after the one at n = 5w the shift
*   registers hold bits 5w-4 .. 5w, and word w is q_(8j+k) = d_k(5w - 4 + j). clk250 rises after
*   the rising edge n = 5w + 3.
* Loads: each q and clk250 carries 10 fF of wire (cparasitic), the lane's estimate to the logic.
*
* Figures:
*   dmx15_errors      nominal word bits (skind = 0) sampled at clk250's rising crossings that
*                     differ from the stream sent, of dmx15_bits (words 1 .. 4)
*   dmx15_bits        nominal bits compared
*   dmx15_setup_req_ps  pin setup the inputs need: the smallest scanned s above every failing s
*   dmx15_hold_req_ps   pin hold they need: the smallest scanned h above every failing h
*   dmx15_scan_ok     1 if the scan brackets both requirements (some s and some h failed, and a
*                     larger scanned value passed); else 0. A TSPC flop can still take a late
*                     rising edge through its unclocked input NMOS, so a pass may lie below a
*                     failing value: the requirement is set by the largest failure
*   dmx15_setup_margin_ps, dmx15_hold_margin_ps   400 ps minus each requirement: the margins of
*                     data centred on ck1g25's rising edge at the pins (800 ps bits)
*   dmx15_setup_ns    setup the word gives the logic: smallest time from the last vdd/2 crossing
*                     of any q (glitches included) to clk250's rising crossing, over the words
*   dmx15_hold_ns     hold: smallest time from clk250's rising crossing to the next crossing of
*                     any q
*   dmx15_clk_delay_ps  ck1g25's rising crossing n = 5w + 3 to clk250's rising crossing (mean)
*   dmx15_vdd_ua      mean vdd current over words 1 .. 4
*   dmx15_power_uw    vdd x dmx15_vdd_ua
.include header.spice
.include cells.spice

vsupd vdd 0 {vdd}
vck ck1g25 0 PULSE(0 {vdd} 975p 50p 50p 350p 800p)
@SOURCES@

xdut d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck1g25
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 vdd 0 demux15
.ic v(xdut.div_qa)=0 v(xdut.div_qb)=0 v(xdut.div_qc)=1.2
@LOADS@

.save v(vdd) i(vsupd) v(clk250) v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5) v(q_6) v(q_7) v(q_8) v(q_9)
+ v(q_10) v(q_11) v(q_12) v(q_13) v(q_14) v(q_15) v(q_16) v(q_17) v(q_18) v(q_19) v(q_20) v(q_21)
+ v(q_22) v(q_23) v(q_24) v(q_25) v(q_26) v(q_27) v(q_28) v(q_29) v(q_30) v(q_31) v(q_32) v(q_33)
+ v(q_34) v(q_35) v(q_36) v(q_37) v(q_38) v(q_39)
.options reltol=1e-3
.control
tran 1p 22.4n 0 20p
meas tran vddv avg v(vdd) from=5.4n to=21.4n
meas tran idd avg i(vsupd) from=5.4n to=21.4n
let th = vddv / 2
let nlane = 27
@VECTORS@
compose stests values 200e-12 150e-12 100e-12 75e-12 50e-12 25e-12 0 (-25e-12) (-50e-12) (-75e-12) (-100e-12) (-150e-12)
compose htests values 300e-12 250e-12 200e-12 175e-12 150e-12 125e-12 100e-12 75e-12 50e-12 25e-12 0 (-50e-12)
let errs = 0
let nbits = 0
let sfail = -1
let hfail = -1
let spass = 1
let hpass = 1
let setup = 1
let hold = 1
let dsum = 0
let w = 1
while w < 5
  let tcs = 1.0e-9 + (5*w + 3)*800e-12
  let tc = -1
  meas tran tc when v(clk250)=$&th rise=1 td=$&tcs
  let dsum = dsum + tc - tcs
  let tl = 1.0e-9 + 5*w*800e-12
  let th2 = tc + 3.9e-9
  foreach qn 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let qv = $qn
    let j = floor(qv / 8)
    let k = qv - 8*j
    let idx = k*nlane + 5*w - 4 + j
    let e = allbits[idx]
    let sk = skind[idx]
    let sv = sval[idx]
    let s = -1
    meas tran s find v(q_$qn) at=$&tc
    let bad = 0
    if (e > 0.5) & (s < th)
      let bad = 1
    end
    if (e < 0.5) & (s > th)
      let bad = 1
    end
    if sk = 0
      let errs = errs + bad
      let nbits = nbits + 1
    end
    if sk = 1
      if bad = 1
        if sv > sfail
          let sfail = sv
        end
      else
        if sv < spass
          let spass = sv
        end
      end
    end
    if sk = 2
      if bad = 1
        if sv > hfail
          let hfail = sv
        end
      else
        if sv < hpass
          let hpass = sv
        end
      end
    end
    let mx = 0
    let mn = 0
    meas tran mx max v(q_$qn) from=$&tl to=$&tc
    meas tran mn min v(q_$qn) from=$&tl to=$&tc
    if (mx > th) & (mn < th)
      let x = tc
      meas tran x when v(q_$qn)=$&th cross=LAST from=$&tl to=$&tc
      if tc - x < setup
        let setup = tc - x
      end
    end
    meas tran mx max v(q_$qn) from=$&tc to=$&th2
    meas tran mn min v(q_$qn) from=$&tc to=$&th2
    if (mx > th) & (mn < th)
      let x = th2
      meas tran x when v(q_$qn)=$&th cross=1 from=$&tc to=$&th2
      if x - tc < hold
        let hold = x - tc
      end
    end
  end
  let w = w + 1
end
* requirement = the smallest scanned value above the largest failing one
let sreq = 1
let i = 0
while i < length(stests)
  if (stests[i] > sfail) & (stests[i] < sreq)
    let sreq = stests[i]
  end
  let i = i + 1
end
let hreq = 1
let i = 0
while i < length(htests)
  if (htests[i] > hfail) & (htests[i] < hreq)
    let hreq = htests[i]
  end
  let i = i + 1
end
let scan_ok = 1
if (sfail < -0.5) | (hfail < -0.5) | (sreq > 0.5) | (hreq > 0.5)
  let scan_ok = 0
end
let dmx15_errors = errs
let dmx15_bits = nbits
let dmx15_setup_req_ps = sreq * 1e12
let dmx15_hold_req_ps = hreq * 1e12
let dmx15_scan_ok = scan_ok
let dmx15_setup_margin_ps = 400 - sreq * 1e12
let dmx15_hold_margin_ps = 400 - hreq * 1e12
let dmx15_setup_ns = setup * 1e9
let dmx15_hold_ns = hold * 1e9
let dmx15_clk_delay_ps = dsum / 4 * 1e12
let dmx15_vdd_ua = -idd * 1e6
let dmx15_power_uw = -idd * vddv * 1e6
print dmx15_errors dmx15_bits dmx15_setup_req_ps dmx15_hold_req_ps dmx15_scan_ok dmx15_setup_margin_ps dmx15_hold_margin_ps dmx15_setup_ns dmx15_hold_ns dmx15_clk_delay_ps dmx15_vdd_ua dmx15_power_uw
.endc
.end
