* hogge_pd bench: the detector's characteristic over the data-to-clock phase, and its bits.
*
* Stimulus (bench sources only): dp/dn carry PRBS7 at 10 Gb/s, 151 bits (beryl.measure.prbs.prbs7(151),
* from the all-ones state), made by pwl(bits, ui=100e-12, edge=25e-12, high=+-0.15, low=-+0.15,
* t0=200e-12) around vcc - 0.15 V (level D); bit i occupies 200 ps + i x 100 ps. cki and ckq are
* 5 GHz PULSE clocks (40 ps edges, 0.3 V a side around vcc - 1.05 V, level C), ckq 50 ps (90
* degrees) after cki. At phase ph = 0 cki_p's edges sit on the bit centres (falling edges on even
* bits, rising on odd ones); ph delays both clocks by ph x 1 UI (positive: the clock samples late).
*
* Loads: up and dn 20 fF a side (cparasitic), for the charge pump's two input pairs (a real and a
* replica pair, about 10 fF each) and their wire; ev and od 30 fF a side (one demux14 input and
* its wire).
*
* Per phase, over 127 bits (bits 8 to 134, 1.0 ns to 13.7 ns): the means of the differential
* up = upp - upn and dn = dnp - dnn, and the fraction of time each is positive (a charge pump
* switched fully by them pumps Icp for that fraction). Phases -0.5 to +0.75 UI in 0.125 UI steps,
* so that the sampler's whole eye lies inside the sweep.
* The raw differential mean of a pulse train that swings +-A is A (2 duty - 1): the Reference
* train's duty is 0.50, so its raw mean is near zero and no finite weighting k could zero
* mean(up) - k mean(dn) with it. The characteristic therefore takes each output above its idle
* level, which is 2 A x duty for clean pulses: the voltage-time a charge pump steered by the pair
* integrates. The idle level is the output's mean over 13.35 to 13.55 ns, inside the PRBS's run
* of seven ones, where no pulse falls at any phase of the sweep.
*
* Figures (N = 0..10 for phases -0.5 to +0.75 UI in 0.125 UI steps):
*   pd_phase_ui_N   the phase: the clock's delay from the bench's nominal (edges on bit centres)
*   pd_up_diff_mean_v_N, pd_dn_diff_mean_v_N  raw mean of the differential up and dn
*   pd_up_mean_v_N, pd_dn_mean_v_N  the same above each output's idle level
*   pd_up_duty_N, pd_dn_duty_N  fraction of time up (dn) is positive
*   pd_bit_errors_N  ev and od bits wrong at phase N, of 126
*   pd_eye_first_ui, pd_eye_last_ui, pd_eye_width_ui  the widest run of phases with no bit wrong
*   pd_eye_centre_ui  its middle: the phase where the latches sample the bit centre (to the grid,
*                   +-0.06 UI); the latches' set-up time puts it after the nominal phase
*   pd_k            mean(up) / mean(dn) at the eye centre (interpolated): the weighting of DN
*                   against UP that zeroes mean(up) - k mean(dn) there
*   pd_gain_per_ui  slope of mean(up) - k mean(dn) about the eye centre, V per UI (least squares
*                   over the four grid phases around it)
*   pd_icp_per_ui   slope of (up duty - dn duty) there: mean charge-pump current per UI of phase
*                   error in units of Icp, for equal UP and DN currents switched fully by the
*                   outputs (the DN duty hardly moves, so weighting DN by k changes it little;
*                   pd_icp_per_ui_weighted is the slope of up duty - k dn duty)
*   pd_zero_abs_ui, pd_zero_ui  where mean(up) - mean(dn) (k = 1) first rises through zero in the
*                   UI after the eye centre, on the phase axis and from the eye centre (positive:
*                   the clock late); pd_zero_crosses is 1 if it does. If it stays below zero there
*                   (pd_zero_crosses = 0), they give the grid phase where it comes nearest, and
*                   pd_k1_max_v its value there
*   pd_bit_errors, pd_bits_checked  ev and od bits wrong at the grid phases within +-0.25 UI of the
*                   eye centre
*   pd_ckq_load_ratio  |5 GHz fundamental of the current drawn from ckq_p| over that from cki_p,
*                   at phase 0
*   pd_l_cm_v       common mode of upp, upn, dnp, dnn at phase 0 (level L: 0.6 to 0.8 V)
*   pd_l_swing_v    single-ended swing of up and dn at phase 0, the smaller (its idle
*                   differential; level L: at least 0.2 V)
*   pd_i_ma, pd_power_mw  the detector's supply current and power at phase 0
.include header.spice
.include cells.spice
.include circuits/hogge_pd.spice

.param ph=0
vsup vcc 0 {vcc}
vsup1 vcc1 0 {vcc}

vckcm ckcm 0 {vcc-1.05}
vckip cki_p ckcm PULSE(-0.15 0.15 {330p+ph*100p} 40p 40p 60p 200p)
vckin cki_n ckcm PULSE(0.15 -0.15 {330p+ph*100p} 40p 40p 60p 200p)
vckqp ckq_p ckcm PULSE(-0.15 0.15 {380p+ph*100p} 40p 40p 60p 200p)
vckqn ckq_n ckcm PULSE(0.15 -0.15 {380p+ph*100p} 40p 40p 60p 200p)

vdcm dcm 0 {vcc-0.15}
vdp dp dcm PWL(
+ 0.000000e+00 -0.15
+ 1.875000e-10 -0.15
+ 2.125000e-10 0.15
+ 8.875000e-10 0.15
+ 9.125000e-10 -0.15
+ 1.487500e-09 -0.15
+ 1.512500e-09 0.15
+ 1.587500e-09 0.15
+ 1.612500e-09 -0.15
+ 2.087500e-09 -0.15
+ 2.112500e-09 0.15
+ 2.287500e-09 0.15
+ 2.312500e-09 -0.15
+ 2.687500e-09 -0.15
+ 2.712500e-09 0.15
+ 2.787500e-09 0.15
+ 2.812500e-09 -0.15
+ 2.887500e-09 -0.15
+ 2.912500e-09 0.15
+ 2.987500e-09 0.15
+ 3.012500e-09 -0.15
+ 3.287500e-09 -0.15
+ 3.312500e-09 0.15
+ 3.687500e-09 0.15
+ 3.712500e-09 -0.15
+ 3.887500e-09 -0.15
+ 3.912500e-09 0.15
+ 3.987500e-09 0.15
+ 4.012500e-09 -0.15
+ 4.287500e-09 -0.15
+ 4.312500e-09 0.15
+ 4.387500e-09 0.15
+ 4.412500e-09 -0.15
+ 4.487500e-09 -0.15
+ 4.512500e-09 0.15
+ 4.687500e-09 0.15
+ 4.712500e-09 -0.15
+ 4.887500e-09 -0.15
+ 4.912500e-09 0.15
+ 5.187500e-09 0.15
+ 5.212500e-09 -0.15
+ 5.287500e-09 -0.15
+ 5.312500e-09 0.15
+ 5.387500e-09 0.15
+ 5.412500e-09 -0.15
+ 5.487500e-09 -0.15
+ 5.512500e-09 0.15
+ 5.587500e-09 0.15
+ 5.612500e-09 -0.15
+ 5.787500e-09 -0.15
+ 5.812500e-09 0.15
+ 6.287500e-09 0.15
+ 6.312500e-09 -0.15
+ 6.387500e-09 -0.15
+ 6.412500e-09 0.15
+ 6.487500e-09 0.15
+ 6.512500e-09 -0.15
+ 6.887500e-09 -0.15
+ 6.912500e-09 0.15
+ 7.187500e-09 0.15
+ 7.212500e-09 -0.15
+ 7.487500e-09 -0.15
+ 7.512500e-09 0.15
+ 7.587500e-09 0.15
+ 7.612500e-09 -0.15
+ 7.787500e-09 -0.15
+ 7.812500e-09 0.15
+ 7.887500e-09 0.15
+ 7.912500e-09 -0.15
+ 8.087500e-09 -0.15
+ 8.112500e-09 0.15
+ 8.287500e-09 0.15
+ 8.312500e-09 -0.15
+ 8.387500e-09 -0.15
+ 8.412500e-09 0.15
+ 8.587500e-09 0.15
+ 8.612500e-09 -0.15
+ 8.687500e-09 -0.15
+ 8.712500e-09 0.15
+ 8.787500e-09 0.15
+ 8.812500e-09 -0.15
+ 8.887500e-09 -0.15
+ 8.912500e-09 0.15
+ 9.087500e-09 0.15
+ 9.112500e-09 -0.15
+ 9.187500e-09 -0.15
+ 9.212500e-09 0.15
+ 9.587500e-09 0.15
+ 9.612500e-09 -0.15
+ 9.687500e-09 -0.15
+ 9.712500e-09 0.15
+ 9.887500e-09 0.15
+ 9.912500e-09 -0.15
+ 1.018750e-08 -0.15
+ 1.021250e-08 0.15
+ 1.038750e-08 0.15
+ 1.041250e-08 -0.15
+ 1.048750e-08 -0.15
+ 1.051250e-08 0.15
+ 1.058750e-08 0.15
+ 1.061250e-08 -0.15
+ 1.078750e-08 -0.15
+ 1.081250e-08 0.15
+ 1.088750e-08 0.15
+ 1.091250e-08 -0.15
+ 1.098750e-08 -0.15
+ 1.101250e-08 0.15
+ 1.128750e-08 0.15
+ 1.131250e-08 -0.15
+ 1.138750e-08 -0.15
+ 1.141250e-08 0.15
+ 1.168750e-08 0.15
+ 1.171250e-08 -0.15
+ 1.188750e-08 -0.15
+ 1.191250e-08 0.15
+ 1.208750e-08 0.15
+ 1.211250e-08 -0.15
+ 1.228750e-08 -0.15
+ 1.231250e-08 0.15
+ 1.238750e-08 0.15
+ 1.241250e-08 -0.15
+ 1.248750e-08 -0.15
+ 1.251250e-08 0.15
+ 1.258750e-08 0.15
+ 1.261250e-08 -0.15
+ 1.268750e-08 -0.15
+ 1.271250e-08 0.15
+ 1.278750e-08 0.15
+ 1.281250e-08 -0.15
+ 1.288750e-08 -0.15
+ 1.291250e-08 0.15
+ 1.358750e-08 0.15
+ 1.361250e-08 -0.15
+ 1.418750e-08 -0.15
+ 1.421250e-08 0.15
+ 1.428750e-08 0.15
+ 1.431250e-08 -0.15
+ 1.478750e-08 -0.15
+ 1.481250e-08 0.15
+ 1.498750e-08 0.15
+ 1.501250e-08 -0.15
+ 1.530000e-08 -0.15
+ )
vdn dn dcm PWL(
+ 0.000000e+00 0.15
+ 1.875000e-10 0.15
+ 2.125000e-10 -0.15
+ 8.875000e-10 -0.15
+ 9.125000e-10 0.15
+ 1.487500e-09 0.15
+ 1.512500e-09 -0.15
+ 1.587500e-09 -0.15
+ 1.612500e-09 0.15
+ 2.087500e-09 0.15
+ 2.112500e-09 -0.15
+ 2.287500e-09 -0.15
+ 2.312500e-09 0.15
+ 2.687500e-09 0.15
+ 2.712500e-09 -0.15
+ 2.787500e-09 -0.15
+ 2.812500e-09 0.15
+ 2.887500e-09 0.15
+ 2.912500e-09 -0.15
+ 2.987500e-09 -0.15
+ 3.012500e-09 0.15
+ 3.287500e-09 0.15
+ 3.312500e-09 -0.15
+ 3.687500e-09 -0.15
+ 3.712500e-09 0.15
+ 3.887500e-09 0.15
+ 3.912500e-09 -0.15
+ 3.987500e-09 -0.15
+ 4.012500e-09 0.15
+ 4.287500e-09 0.15
+ 4.312500e-09 -0.15
+ 4.387500e-09 -0.15
+ 4.412500e-09 0.15
+ 4.487500e-09 0.15
+ 4.512500e-09 -0.15
+ 4.687500e-09 -0.15
+ 4.712500e-09 0.15
+ 4.887500e-09 0.15
+ 4.912500e-09 -0.15
+ 5.187500e-09 -0.15
+ 5.212500e-09 0.15
+ 5.287500e-09 0.15
+ 5.312500e-09 -0.15
+ 5.387500e-09 -0.15
+ 5.412500e-09 0.15
+ 5.487500e-09 0.15
+ 5.512500e-09 -0.15
+ 5.587500e-09 -0.15
+ 5.612500e-09 0.15
+ 5.787500e-09 0.15
+ 5.812500e-09 -0.15
+ 6.287500e-09 -0.15
+ 6.312500e-09 0.15
+ 6.387500e-09 0.15
+ 6.412500e-09 -0.15
+ 6.487500e-09 -0.15
+ 6.512500e-09 0.15
+ 6.887500e-09 0.15
+ 6.912500e-09 -0.15
+ 7.187500e-09 -0.15
+ 7.212500e-09 0.15
+ 7.487500e-09 0.15
+ 7.512500e-09 -0.15
+ 7.587500e-09 -0.15
+ 7.612500e-09 0.15
+ 7.787500e-09 0.15
+ 7.812500e-09 -0.15
+ 7.887500e-09 -0.15
+ 7.912500e-09 0.15
+ 8.087500e-09 0.15
+ 8.112500e-09 -0.15
+ 8.287500e-09 -0.15
+ 8.312500e-09 0.15
+ 8.387500e-09 0.15
+ 8.412500e-09 -0.15
+ 8.587500e-09 -0.15
+ 8.612500e-09 0.15
+ 8.687500e-09 0.15
+ 8.712500e-09 -0.15
+ 8.787500e-09 -0.15
+ 8.812500e-09 0.15
+ 8.887500e-09 0.15
+ 8.912500e-09 -0.15
+ 9.087500e-09 -0.15
+ 9.112500e-09 0.15
+ 9.187500e-09 0.15
+ 9.212500e-09 -0.15
+ 9.587500e-09 -0.15
+ 9.612500e-09 0.15
+ 9.687500e-09 0.15
+ 9.712500e-09 -0.15
+ 9.887500e-09 -0.15
+ 9.912500e-09 0.15
+ 1.018750e-08 0.15
+ 1.021250e-08 -0.15
+ 1.038750e-08 -0.15
+ 1.041250e-08 0.15
+ 1.048750e-08 0.15
+ 1.051250e-08 -0.15
+ 1.058750e-08 -0.15
+ 1.061250e-08 0.15
+ 1.078750e-08 0.15
+ 1.081250e-08 -0.15
+ 1.088750e-08 -0.15
+ 1.091250e-08 0.15
+ 1.098750e-08 0.15
+ 1.101250e-08 -0.15
+ 1.128750e-08 -0.15
+ 1.131250e-08 0.15
+ 1.138750e-08 0.15
+ 1.141250e-08 -0.15
+ 1.168750e-08 -0.15
+ 1.171250e-08 0.15
+ 1.188750e-08 0.15
+ 1.191250e-08 -0.15
+ 1.208750e-08 -0.15
+ 1.211250e-08 0.15
+ 1.228750e-08 0.15
+ 1.231250e-08 -0.15
+ 1.238750e-08 -0.15
+ 1.241250e-08 0.15
+ 1.248750e-08 0.15
+ 1.251250e-08 -0.15
+ 1.258750e-08 -0.15
+ 1.261250e-08 0.15
+ 1.268750e-08 0.15
+ 1.271250e-08 -0.15
+ 1.278750e-08 -0.15
+ 1.281250e-08 0.15
+ 1.288750e-08 0.15
+ 1.291250e-08 -0.15
+ 1.358750e-08 -0.15
+ 1.361250e-08 0.15
+ 1.418750e-08 0.15
+ 1.421250e-08 -0.15
+ 1.428750e-08 -0.15
+ 1.431250e-08 0.15
+ 1.478750e-08 0.15
+ 1.481250e-08 -0.15
+ 1.498750e-08 -0.15
+ 1.501250e-08 0.15
+ 1.530000e-08 0.15
+ )

x1 dp dn cki_p cki_n ckq_p ckq_n upp upn dnp dnn evp evn odp odn vcc1 0 hogge_pd
xcu1 upp 0 cparasitic c=20f
xcu2 upn 0 cparasitic c=20f
xcd1 dnp 0 cparasitic c=20f
xcd2 dnn 0 cparasitic c=20f
xce1 evp 0 cparasitic c=30f
xce2 evn 0 cparasitic c=30f
xco1 odp 0 cparasitic c=30f
xco2 odn 0 cparasitic c=30f

.save v(upp) v(upn) v(dnp) v(dnn) v(evp) v(evn) v(odp) v(odn) v(vcc1) i(vsup1) i(vckip) i(vckqp)
* reltol 1e-3 and a 2 ps maximum step, as the link model's detector deck (beryl.charac): at 4e-3 and
* 5 ps the step collapsed at fast in a sampler (hogge_pd_latch at 2.5 times cml_latch's tail).
.options reltol=1e-3
.control
set idx = 0
foreach p -0.5 -0.375 -0.25 -0.125 0 0.125 0.25 0.375 0.5 0.625 0.75
  alterparam ph = $p
  reset
  tran 1p 13.8n 0 2p
  linearize v(upp) v(upn) v(dnp) v(dnn) v(evp) v(evn) v(odp) v(odn) v(vcc1) i(vsup1) i(vckip) i(vckqp)
  let up = v(upp) - v(upn)
  let dn = v(dnp) - v(dnn)
* 127 bits: 1000 ps to 13699 ps on the 1 ps grid
* idle levels: bits 127 to 133 are seven ones (12.9 ns to 13.6 ns), so from 13.35 ns to
* 13.55 ns neither output carries a pulse at any phase of the sweep
  let upi = mean(up[13350,13550])
  let dni = mean(dn[13350,13550])
  let w = up[1000,13699]
  let upd = mean(w gt 0)
  let upr = mean(w)
  let upm = upr - upi
  let w = dn[1000,13699]
  let dnd = mean(w gt 0)
  let dnr = mean(w)
  let dnm = dnr - dni
* bits: after cki_p's falling edge f_j = 450 ps + 200 j ps + ph, ev holds bit 2j+2 and od bit
* 2j+1; both are sampled 150 ps after f_j, for j = 3..65 (126 bits)
  let phv = $p
  compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
  let ev = v(evp) - v(evn)
  let od = v(odp) - v(odn)
  let e = 0
  let j = 3
  while j < 66
    let ts = 600 + 200*j + floor(phv*100 + 0.5)
    let be = bits[2*j + 2]
    let bo = bits[2*j + 1]
    if ((be > 0.5) & (ev[ts] < 0)) | ((be < 0.5) & (ev[ts] > 0))
      let e = e + 1
    end
    if ((bo > 0.5) & (od[ts] < 0)) | ((bo < 0.5) & (od[ts] > 0))
      let e = e + 1
    end
    let j = j + 1
  end
  set up_$idx = "$&upm"
  set dn_$idx = "$&dnm"
  set upd_$idx = "$&upd"
  set dnd_$idx = "$&dnd"
  set err_$idx = "$&e"
  echo "pd_phase_ui_$idx = $&phv"
  echo "pd_up_diff_mean_v_$idx = $&upr"
  echo "pd_dn_diff_mean_v_$idx = $&dnr"
  echo "pd_up_mean_v_$idx = $&upm"
  echo "pd_dn_mean_v_$idx = $&dnm"
  echo "pd_up_duty_$idx = $&upd"
  echo "pd_dn_duty_$idx = $&dnd"
  echo "pd_bit_errors_$idx = $&e"
  if abs(phv) < 0.01
*   5 GHz fundamentals of the clock currents over 63 periods (1000 ps to 13599 ps)
    let tt = time[1000,13599]
    let ci = i(vckip)[1000,13599]
    let cq = i(vckqp)[1000,13599]
    let wt = 2*pi*5e9*tt
    let ai = mean(ci*cos(wt))
    let bi = mean(ci*sin(wt))
    let aq = mean(cq*cos(wt))
    let bq = mean(cq*sin(wt))
    let ratio = sqrt((aq*aq + bq*bq) / (ai*ai + bi*bi))
    set ckratio = "$&ratio"
    let lcm = mean(v(upp)[1000,13699] + v(upn)[1000,13699] + v(dnp)[1000,13699] + v(dnn)[1000,13699]) / 4
    let lsw = -upi
    if -dni < lsw
      let lsw = -dni
    end
    set lcm = "$&lcm"
    set lsw = "$&lsw"
    let isup = -mean(i(vsup1)[1000,13699])
    let pw = isup * v(vcc1)[100]
    set isup = "$&isup"
    set pw = "$&pw"
  end
  let kk = $idx + 1
  set idx = "$&kk"
  destroy all
end
setplot const
let phv = -0.5 + 0.125 * vector(11)
compose upv values $up_0 $up_1 $up_2 $up_3 $up_4 $up_5 $up_6 $up_7 $up_8 $up_9 $up_10
compose dnv values $dn_0 $dn_1 $dn_2 $dn_3 $dn_4 $dn_5 $dn_6 $dn_7 $dn_8 $dn_9 $dn_10
compose updv values $upd_0 $upd_1 $upd_2 $upd_3 $upd_4 $upd_5 $upd_6 $upd_7 $upd_8 $upd_9 $upd_10
compose dndv values $dnd_0 $dnd_1 $dnd_2 $dnd_3 $dnd_4 $dnd_5 $dnd_6 $dnd_7 $dnd_8 $dnd_9 $dnd_10
compose errv values $err_0 $err_1 $err_2 $err_3 $err_4 $err_5 $err_6 $err_7 $err_8 $err_9 $err_10
let nn = length(phv)
* the sampler's eye: the widest run of phases with no bit wrong; its centre is the eye centre
let best = 0
let bi0 = -1
let ii = 0
while ii < nn
  if errv[ii] = 0
    let jj = ii
    while (jj < nn - 1) & (errv[jj + 1] = 0)
      let jj = jj + 1
    end
    if jj - ii + 1 > best
      let best = jj - ii + 1
      let bi0 = ii
    end
    let ii = jj + 1
  else
    let ii = ii + 1
  end
end
let pd_eye_found = 0
if best > 2
  let pd_eye_found = 1
  let pd_eye_first_ui = phv[bi0]
  let pd_eye_last_ui = phv[bi0 + best - 1]
  let pd_eye_centre_ui = (pd_eye_first_ui + pd_eye_last_ui) / 2
  let pd_eye_width_ui = pd_eye_last_ui - pd_eye_first_ui
* ev and od bits at every grid phase within +-0.25 UI of the eye centre: none is wrong only if
* the detector's latches keep at least half a UI of phase margin
  let pd_bit_errors = 0
  let pd_bits_checked = 0
  let ii = 0
  while ii < nn
    if abs(phv[ii] - pd_eye_centre_ui) < 0.2501
      let pd_bit_errors = pd_bit_errors + errv[ii]
      let pd_bits_checked = pd_bits_checked + 126
    end
    let ii = ii + 1
  end
* k at the eye centre, up and dn interpolated between the grid points around it
  let cc = floor((pd_eye_centre_ui - phv[0]) / 0.125)
  let ff = (pd_eye_centre_ui - phv[cc]) / 0.125
  let upc = upv[cc] + ff * (upv[cc + 1] - upv[cc])
  let dnc = dnv[cc] + ff * (dnv[cc + 1] - dnv[cc])
  let pd_k = upc / dnc
* gain: slope of up - k dn and of (up duty - dn duty) across the grid points on either side
* of the eye centre (phv[cc - 1] to phv[cc + 2], four points, least squares)
  let xx = phv[cc - 1, cc + 2]
  let sxx = mean(xx*xx) - mean(xx)^2
  let yy = upv[cc - 1, cc + 2] - pd_k * dnv[cc - 1, cc + 2]
  let pd_gain_per_ui = (mean(xx*yy) - mean(xx)*mean(yy)) / sxx
  let yy = updv[cc - 1, cc + 2] - dndv[cc - 1, cc + 2]
  let pd_icp_per_ui = (mean(xx*yy) - mean(xx)*mean(yy)) / sxx
  let pd_icp_per_ui_weighted = pd_icp_per_ui
  let yy = updv[cc - 1, cc + 2] - pd_k * dndv[cc - 1, cc + 2]
  let pd_icp_per_ui_weighted = (mean(xx*yy) - mean(xx)*mean(yy)) / sxx
end
* k = 1 (equal charge-pump currents): scanning the phases from the eye centre up to one UI
* later, the first rising zero of up - dn, interpolated; if up - dn stays below zero there, the
* phase where it comes nearest (its largest value there)
let cz = upv - dnv
let pd_zero_crosses = 0
let pd_k1_max_v = -1e3
let pd_zero_abs_ui = 1e3
if pd_eye_found > 0.5
  let ii = 0
  while ii < nn - 1
    if (phv[ii] >= pd_eye_centre_ui - 0.0626) & (phv[ii + 1] < pd_eye_centre_ui + 1)
      if (pd_zero_crosses = 0) & (cz[ii] < 0) & (cz[ii + 1] >= 0)
        let pd_zero_crosses = 1
        let pd_zero_abs_ui = phv[ii] + 0.125 * cz[ii] / (cz[ii] - cz[ii + 1])
      end
      if (pd_zero_crosses = 0) & (cz[ii] > pd_k1_max_v)
        let pd_k1_max_v = cz[ii]
        let pd_zero_abs_ui = phv[ii]
      end
    end
    let ii = ii + 1
  end
end
let pd_ckq_load_ratio = $ckratio
let pd_l_cm_v = $lcm
let pd_l_swing_v = $lsw
let pd_i_ma = $isup * 1e3
let pd_power_mw = $pw * 1e3
echo "pd_eye_found = $&pd_eye_found"
if pd_eye_found > 0.5
  echo "pd_eye_first_ui = $&pd_eye_first_ui"
  echo "pd_eye_last_ui = $&pd_eye_last_ui"
  echo "pd_eye_centre_ui = $&pd_eye_centre_ui"
  echo "pd_eye_width_ui = $&pd_eye_width_ui"
  echo "pd_k = $&pd_k"
  echo "pd_gain_per_ui = $&pd_gain_per_ui"
  echo "pd_icp_per_ui = $&pd_icp_per_ui"
  echo "pd_icp_per_ui_weighted = $&pd_icp_per_ui_weighted"
  echo "pd_bit_errors = $&pd_bit_errors"
  echo "pd_bits_checked = $&pd_bits_checked"
  let pd_zero_ui = pd_zero_abs_ui - pd_eye_centre_ui
  echo "pd_zero_crosses = $&pd_zero_crosses"
  echo "pd_k1_max_v = $&pd_k1_max_v"
  echo "pd_zero_abs_ui = $&pd_zero_abs_ui"
  echo "pd_zero_ui = $&pd_zero_ui"
end
echo "pd_ckq_load_ratio = $&pd_ckq_load_ratio"
echo "pd_l_cm_v = $&pd_l_cm_v"
echo "pd_l_swing_v = $&pd_l_swing_v"
echo "pd_i_ma = $&pd_i_ma"
echo "pd_power_mw = $&pd_power_mw"
.endc
.end
