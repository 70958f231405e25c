Brovane output network AC design with the trap and tertiary switches
.include spice/output_network.spice

* set the point, the switch on-resistance and the device capacitance
* cdev is the mean drain capacitance of one half at 2 V, for 255 fingers of 9.8 um cascode in
* four-finger units (1.04 pF with the switch off and 1.24 pF on), and the drawn array's drain
* wiring of 0.41 pF a half.
.param fc = 2.2e9
.param state = 1
.param ron = 1.6
.param cdev = 1.55p
.csparam rsource = {3.141592654*ron}

* set the switched capacitors as the cells have them
.param ct = 0.64p
.param wt = 800u
.param cn = 1.45p
.param cnode = 1.95p
.param wn = 440u

* set the band table, state 1 (band_sel 1) up to the crossover
.param crossover = 2300e6
.csparam crossover_hz = {crossover}

* scale the harmonic estimate to the fast corner
* Each drain swings 2.17 V at the fundamental about a 2.2 V centre tap, as in transients of the
* channel at ff and -40 C. The differential current's odd harmonics are 0.6, 1/5 and 1/7 of the
* fundamental's. The common-mode 2f and 4f are 0.27 and 0.09 of it at 2.2 GHz, falling with the
* carrier to the powers 1.4 and 1.7, and they add at their worst phase.
.csparam vddh_fast = 2.2
.csparam swing = 2.17
.csparam third = 0.6
.csparam second = 0.27
.csparam fourth = 0.09
.param drive = 180

* drive the drains from a differential Thevenin source
* The sources sit at vdd so that no DC current flows through the primary.
Vsp sp 0 dc {vdd} ac 0.5
Vsn sn 0 dc {vdd} ac 0.5 {drive}
Rsp sp d_p {3.141592654*ron/2}
Rsn sn d_n {3.141592654*ron/2}
Cdevp d_p 0 {cdev}
Cdevn d_n 0 {cdev}

* load the network
Vvddh vddh 0 dc {vdd}
Xnet d_p d_n vddh out t_p t_n n_p n_n 0 output_network fc={fc}
Rload out 0 50

* close the tertiary in state 1
Xsw a gate b 0 sg13_hv_nmos w={wt} l=0.45u ng=40
Xcta t_p a cap_cmim w={sqrt(ct/1.5e-3)} l={sqrt(ct/1.5e-3)}
Xctb b t_n cap_cmim w={sqrt(ct/1.5e-3)} l={sqrt(ct/1.5e-3)}
Xra a bias 0 rppd w=1e-6 l=3.62e-6
Xrb b bias 0 rppd w=1e-6 l=3.62e-6
Vgate gate 0 dc {state*vdd}
Vbias bias 0 dc {(1 - state)*vdd}

* close the trap in state 1
Xtsw na gate nb 0 sg13_hv_nmos w={wn} l=0.45u ng=22
Xcna n_p na cap_cmim w={sqrt(cn/1.5e-3)} l={sqrt(cn/1.5e-3)}
Xcnb nb n_n cap_cmim w={sqrt(cn/1.5e-3)} l={sqrt(cn/1.5e-3)}
Xcxa na 0 cap_cmim w={sqrt(cnode/1.5e-3)} l={sqrt(cnode/1.5e-3)}
Xcxb nb 0 cap_cmim w={sqrt(cnode/1.5e-3)} l={sqrt(cnode/1.5e-3)}
Xrna na bias 0 rppd w=1e-6 l=3.62e-6
Xrnb nb bias 0 rppd w=1e-6 l=3.62e-6

.options method=gear reltol=1e-4

.control
set num_threads=1
let crossover_mhz = crossover_hz/1e6

* start the records with a value that no figure takes
* Every record lives in the constant plot, so it outlives each analysis. A record that still holds
* the start value at the end was never measured, and the deck then stops without figures.
setplot const
let never = -1e30
let point_rdiff = never + vector(14)*0
let point_phase = never + vector(14)*0
let point_pout = never + vector(14)*0
let point_pcur = never + vector(14)*0
let point_eff = never + vector(14)*0
let point_r3 = never + vector(14)*0
let point_r5 = never + vector(14)*0
let point_r7 = never + vector(14)*0
let point_drain = never + vector(14)*0
let point_trap = never + vector(14)*0
let point_tert = never + vector(14)*0
let point_serve = never + vector(14)*0
let worst = vector(12)*0
let worst_mhz = vector(12)*0
let peak = vector(6)*0
let peak_mhz = vector(6)*0
let angle = 2*pi*vector(96)/96
let common_d_p = 0
let common_a = 0
let common_b = 0
let common_na = 0
let common_nb = 0
let carriers = 0

* run every carrier 10 MHz apart in both states
* Each run sets fc to its own carrier, so that every winding has Q = 12 there, and sweeps
* the carrier's first eight multiples, so the harmonics see the same winding resistors.
let mhz = 1700
let point = 0
while mhz le 2700
  let hz = mhz*1e6
  let hz8 = 8*hz
  let served = mhz le crossover_mhz
  let band = (mhz eq 1700) or (mhz eq 1900) or (mhz eq 2100) or (mhz eq 2200) or (mhz eq 2300) or (mhz eq 2500) or (mhz eq 2700)
  foreach s 0 1
    * find the common-mode transfers at 2f and 4f
    alterparam fc = $&hz
    alterparam state = $s
    alterparam drive = 0
    reset
    ac lin 8 $&hz $&hz8
    let icommon = -(i(Vsp) + i(Vsn))/2
    let ratio = 2.2e9/hz
    let second_here = const.second*ratio^1.4
    let fourth_here = const.fourth*ratio^1.7
    foreach node d_p a b na nb
      let tc = v({$node})/icommon
      let const.common_{$node} = second_here*mag(tc[1]) + fourth_here*mag(tc[3])
    end
    setplot const
    destroy all

    alterparam drive = 180
    reset
    ac lin 8 $&hz $&hz8

    * take the drain impedance and its harmonic ratios
    let vd = v(d_p) - v(d_n)
    let id = (i(Vsn) - i(Vsp))/2
    let z = vd/id
    let z1 = mag(z[0])
    let ratio3 = mag(z[2])/z1
    let ratio5 = 0.6*mag(z[4])/z1
    let ratio7 = 3/7*mag(z[6])/z1

    * sum the odd harmonics of the drain current over one cycle
    let current = 2*const.swing/z1
    foreach node d_p a b na nb
      let transfer = v({$node})/id
      let wave_{$node} = current*(real(transfer[0])*sin(const.angle) + imag(transfer[0])*cos(const.angle))
      let wave_{$node} = wave_{$node} + current*const.third*(real(transfer[2])*sin(3*const.angle) + imag(transfer[2])*cos(3*const.angle))
      foreach n 5 7
        let k = $n - 1
        let wave_{$node} = wave_{$node} + current/$n*(real(transfer[k])*sin($n*const.angle) + imag(transfer[k])*cos($n*const.angle))
      end
      let even_{$node} = current*const.common_{$node}
    end

    * take the peaks of the drain and of both switches
    * An open switch has its gate at vss and its nodes at vddh, a closed one the reverse.
    let sign = 1 - 2*$s
    let centre = const.vddh_fast
    let peak_drain = centre + vecmax(wave_d_p) + even_d_p
    let peak_tert = max(vecmax(abs(wave_a - wave_b)), max(vecmax(abs(centre + sign*wave_a)), vecmax(abs(centre + sign*wave_b))) + even_a)
    let peak_trap = max(vecmax(abs(wave_na - wave_nb)), max(vecmax(abs(centre + sign*wave_na)), vecmax(abs(centre + sign*wave_nb))) + even_na)

    * keep the worst ratio of each harmonic and state, serving and not
    let serving = (served eq $s)
    let column = 6*(1 - serving) + $s
    foreach n 3 5 7
      let value = ratio$n
      if value gt const.worst[column]
        let const.worst[column] = value
        let const.worst_mhz[column] = mhz
      end
      let column = column + 2
    end

    * keep the worst drain peak, and the open switches of state 0
    let column = 3*(1 - serving)
    if peak_drain gt const.peak[column]
      let const.peak[column] = peak_drain
      let const.peak_mhz[column] = mhz
    end
    if $s eq 0
      if peak_trap gt const.peak[column + 1]
        let const.peak[column + 1] = peak_trap
        let const.peak_mhz[column + 1] = mhz
      end
      if peak_tert gt const.peak[column + 2]
        let const.peak[column + 2] = peak_tert
        let const.peak_mhz[column + 2] = mhz
      end
    end

    * measure the band points
    if band
      let rd = real(z)
      let ph = 180/pi*ph(z)
      let pin = 0.5*real(vd*conj(id))
      let pout = 0.5*mag(v(out))^2/50
      let gain = 10*log10(pout*8*const.rsource)
      let eff = 100*pout/pin
      let pcur = 10*log10(mag(v(out)/id)^2/50/35)
      let zmag = mag(z)
      let hz3 = 3*hz
      let hz5 = 5*hz
      let hz7 = 7*hz
      meas ac rdiff_m find rd at=$&hz
      meas ac phase_m find ph at=$&hz
      meas ac zf_m find zmag at=$&hz
      meas ac pout_m find gain at=$&hz
      meas ac pcur_m find pcur at=$&hz
      meas ac eff_m find eff at=$&hz
      meas ac z3_m find zmag at=$&hz3
      meas ac z5_m find zmag at=$&hz5
      meas ac z7_m find zmag at=$&hz7

      * record the point, which fails if a measure did
      let index = 2*point + $s
      let const.point_rdiff[index] = rdiff_m
      let const.point_phase[index] = phase_m
      let const.point_pout[index] = pout_m
      let const.point_pcur[index] = pcur_m
      let const.point_eff[index] = eff_m
      let const.point_r3[index] = z3_m/zf_m
      let const.point_r5[index] = 0.6*z5_m/zf_m
      let const.point_r7[index] = 3/7*z7_m/zf_m
      let const.point_drain[index] = peak_drain
      let const.point_trap[index] = peak_trap
      let const.point_tert[index] = peak_tert
      let const.point_serve[index] = serving
    end
    let const.carriers = const.carriers + 1
    setplot const
    destroy all
  end
  let point = point + band
  let mhz = mhz + 10
end

* stop if any record is missing
let missing = 0
foreach record rdiff phase pout pcur eff r3 r5 r7 drain trap tert serve
  if vecmin(point_$record) le never
    echo "network_ac: error, no $record at some band point"
    let missing = 1
  end
end
if carriers ne 202
  echo "network_ac: error, only some carriers ran"
  let missing = 1
end
if missing
  quit 1
end

* print the band points
echo
echo "Band points: Thevenin drive of pi x Ron and current drive; drain and switch peaks estimated at 2.2 V"
echo "  MHz   state  serves  Rdiff  phase    r3     r5     r7     thev_db  cur_db  eff_pct  drain  trap  tertiary"
let k = 0
foreach mhz 1700 1900 2100 2200 2300 2500 2700
  foreach s 0 1
    let index = 2*k + $s
    let row = vector(12)
    let row[0] = point_serve[index]
    let row[1] = point_rdiff[index]
    let row[2] = point_phase[index]
    let row[3] = point_r3[index]
    let row[4] = point_r5[index]
    let row[5] = point_r7[index]
    let row[6] = point_pout[index]
    let row[7] = point_pcur[index]
    let row[8] = point_eff[index]
    let row[9] = point_drain[index]
    let row[10] = point_trap[index]
    let row[11] = point_tert[index]
    echo "  $mhz  $s  $&row"
  end
  let k = k + 1
end
echo

* print the worst carrier of each state
echo "Worst harmonic ratios on the 10 MHz grid, in the state that serves the carrier and in the other:"
let column = 0
foreach n 3 5 7
  let served0 = worst[column]
  let served0_mhz = worst_mhz[column]
  let served1 = worst[column + 1]
  let served1_mhz = worst_mhz[column + 1]
  let other0 = worst[column + 6]
  let other0_mhz = worst_mhz[column + 6]
  let other1 = worst[column + 7]
  let other1_mhz = worst_mhz[column + 7]
  echo "  harmonic $n, serving: state 1 $&served1 at $&served1_mhz MHz, state 0 $&served0 at $&served0_mhz MHz; other: state 1 $&other1 at $&other1_mhz MHz, state 0 $&other0 at $&other0_mhz MHz"
  let column = column + 2
end
echo

* take the band table's state at the six band points
compose bands values 0 1 2 4 5 6
let pserved = vector(6)
let cserved = vector(6)
let eserved = vector(6)
let j = 0
repeat 6
  let here = bands[j]
  let state = point_serve[2*here + 1]
  let pserved[j] = state*point_pout[2*here + 1] + (1 - state)*point_pout[2*here]
  let cserved[j] = state*point_pcur[2*here + 1] + (1 - state)*point_pcur[2*here]
  let eserved[j] = state*point_eff[2*here + 1] + (1 - state)*point_eff[2*here]
  let j = j + 1
end
let ripple = vecmax(pserved) - vecmin(pserved)
let ripplec = vecmax(cserved) - vecmin(cserved)
let effmin = min(vecmin(eserved), point_eff[7])
let rdiff2200 = point_rdiff[7]
let phase2200 = point_phase[7]
let lead1700 = min(point_pout[1] - point_pout[0], point_pcur[1] - point_pcur[0])
let lead2700 = min(point_pout[12] - point_pout[13], point_pcur[12] - point_pcur[13])
let other3 = vecmax(point_r3*(1 - point_serve))
let z3max = max(worst[0], worst[1])
let z5max = max(worst[2], worst[3])
let z7max = max(worst[4], worst[5])
let z3s1mhz = worst_mhz[1]
let z3s0mhz = worst_mhz[0]
let z5s1mhz = worst_mhz[3]
let z5s0mhz = worst_mhz[2]
let z7s1mhz = worst_mhz[5]
let z7s0mhz = worst_mhz[4]
let drainpeak = peak[0]
let trapopen = peak[1]
let tertopen = peak[2]
let trapother = peak[4]
let tertother = peak[5]

* print the summary
echo "crossover_mhz = $&crossover_mhz"
echo "ripple_db = $&ripple"
echo "ripple_current_db = $&ripplec"
echo "eff_min_pct = $&effmin"
echo "rdiff_2200_ohm = $&rdiff2200"
echo "phase_2200_deg = $&phase2200"
echo "z3_ratio_max = $&z3max"
echo "z5_ratio_max = $&z5max"
echo "z7_ratio_max = $&z7max"
echo "z3_ratio_s1_worst_mhz = $&z3s1mhz"
echo "z3_ratio_s0_worst_mhz = $&z3s0mhz"
echo "z5_ratio_s1_worst_mhz = $&z5s1mhz"
echo "z5_ratio_s0_worst_mhz = $&z5s0mhz"
echo "z7_ratio_s1_worst_mhz = $&z7s1mhz"
echo "z7_ratio_s0_worst_mhz = $&z7s0mhz"
echo "z3_ratio_other_state_max = $&other3"
echo "lead_1700_db = $&lead1700"
echo "lead_2700_db = $&lead2700"
echo "drain_peak_est_v = $&drainpeak"
echo "trap_open_est_v = $&trapopen"
echo "tertiary_open_est_v = $&tertopen"
echo "trap_open_other_est_v = $&trapother"
echo "tertiary_open_other_est_v = $&tertother"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
