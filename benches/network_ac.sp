Brovane output network AC design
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

* drive the drains from a differential Thevenin source
* The sources sit at vdd so that no DC current flows through the primary.
Vsp sp 0 dc {vdd} ac 0.5
Vsn sn 0 dc {vdd} ac 0.5 180
Rsp sp d_p {3.141592654*ron/2}
Rsn sn d_n {3.141592654*ron/2}
Cdevp d_p 0 {cdev}
Cdevn d_n 0 {cdev}

* load the network
Vvddh vddh 0 dc {vdd}
Xnet d_p d_n vddh out t_p t_n 0 output_network fc={fc}
Rload out 0 50

* close the tertiary, state is band_sel
Xsw a gate b 0 sg13_hv_nmos w=800u l=0.45u ng=40
Xcta t_p a cap_cmim w=39.9e-6 l=39.9e-6
Xctb b t_n cap_cmim w=39.9e-6 l=39.9e-6
Xra a bias 0 rppd w=1e-6 l=3.62e-6
Xrb b bias 0 rppd w=1e-6 l=3.62e-6
Vgate gate 0 dc {state*vdd}
Vbias bias 0 dc {(1 - state)*vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1

* run each point at its carrier and at its third harmonic
* Each run sets fc to its own carrier, so that every winding has Q = 12 there. The third-harmonic
* run keeps that fc, so the winding loss at 3f comes from the same resistors.
foreach mhz 1700 1900 2100 2200 2300 2500 2700
  foreach s 0 1
    let hz = $mhz*1e6
    let hz3 = 3*hz
    alterparam fc = $&hz
    alterparam state = $s
    reset
    ac lin 1 $&hz $&hz

    * find the load and the power at the drains
    let vd = v(d_p) - v(d_n)
    let id = (i(Vsn) - i(Vsp))/2
    let zin = vd/id
    let rd = real(zin)
    let ph = 180/pi*ph(zin)
    let zmag = mag(zin)
    let pin = 0.5*real(vd*conj(id))
    let pout = 0.5*mag(v(out))^2/50
    let pavail = 1/(8*rsource)
    let gain = 10*log10(pout/pavail)
    let eff = 100*pout/pin

    * deliver from a current drive, against a lossless 35-ohm load
    let pcur = 10*log10(mag(v(out)/id)^2/50/35)

    * scale the peaks to 1.4 V a drain
    let scale = 2.8/mag(vd)
    let vsw = scale*mag(v(a) - v(b))
    let vct = scale*max(mag(v(t_p) - v(a)), mag(v(b) - v(t_n)))

    * measure this point
    meas ac rdiff_{$mhz}_s{$s} max rd
    meas ac phase_{$mhz}_s{$s} max ph
    meas ac zf_{$mhz}_s{$s} max zmag
    meas ac pout_{$mhz}_s{$s}_db max gain
    meas ac pcur_{$mhz}_s{$s}_db max pcur
    meas ac eff_{$mhz}_s{$s}_pct max eff
    meas ac vsw_{$mhz}_s{$s}_v max vsw
    meas ac vct_{$mhz}_s{$s}_v max vct

    * keep the results past this plot
    let kept = zf_{$mhz}_s{$s}
    set zf_{$mhz}_{$s} = $&kept
    set zfhere = $&kept
    let kept = pout_{$mhz}_s{$s}_db
    set pout_{$mhz}_{$s} = $&kept
    let kept = pcur_{$mhz}_s{$s}_db
    set pcur_{$mhz}_{$s} = $&kept
    let kept = eff_{$mhz}_s{$s}_pct
    set eff_{$mhz}_{$s} = $&kept
    let kept = vsw_{$mhz}_s{$s}_v
    set vsw_{$mhz}_{$s} = $&kept
    let kept = vct_{$mhz}_s{$s}_v
    set vct_{$mhz}_{$s} = $&kept

    * find the drain impedance at the third harmonic
    ac lin 1 $&hz3 $&hz3
    let vd = v(d_p) - v(d_n)
    let id = (i(Vsn) - i(Vsp))/2
    let zmag = mag(vd/id)
    meas ac z3_{$mhz}_s{$s} max zmag
    let kept = z3_{$mhz}_s{$s}
    set z3_{$mhz}_{$s} = $&kept
    let ratio = z3_{$mhz}_s{$s}/$zfhere
    echo "z3_ratio_{$mhz}_s{$s} = $&ratio"
  end
end

* take the better state at each band point and state 1 at 2.2 GHz
compose p0 values ($pout_1700_0) ($pout_1900_0) ($pout_2100_0) ($pout_2300_0) ($pout_2500_0) ($pout_2700_0)
compose p1 values ($pout_1700_1) ($pout_1900_1) ($pout_2100_1) ($pout_2300_1) ($pout_2500_1) ($pout_2700_1)
compose c0 values ($pcur_1700_0) ($pcur_1900_0) ($pcur_2100_0) ($pcur_2300_0) ($pcur_2500_0) ($pcur_2700_0)
compose c1 values ($pcur_1700_1) ($pcur_1900_1) ($pcur_2100_1) ($pcur_2300_1) ($pcur_2500_1) ($pcur_2700_1)
compose e0 values ($eff_1700_0) ($eff_1900_0) ($eff_2100_0) ($eff_2300_0) ($eff_2500_0) ($eff_2700_0)
compose e1 values ($eff_1700_1) ($eff_1900_1) ($eff_2100_1) ($eff_2300_1) ($eff_2500_1) ($eff_2700_1)
let pick = p1 ge p0
let pbest = pick*p1 + (1 - pick)*p0
let ebest = pick*e1 + (1 - pick)*e0
let ripple = vecmax(pbest) - vecmin(pbest)
let effmin = vecmin(ebest)
let e2200 = ($eff_2200_1)
let lower = e2200 lt effmin
let effmin = lower*e2200 + (1 - lower)*effmin
let pickc = c1 ge c0
let cbest = pickc*c1 + (1 - pickc)*c0
let ripplec = vecmax(cbest) - vecmin(cbest)

* find where the open state takes the lead
* A crossover of 0 means that the lead of the closed state never changes sign from positive to negative.
compose mhz values 1700 1900 2100 2200 2300 2500 2700
compose l1 values ($pout_1700_1) ($pout_1900_1) ($pout_2100_1) ($pout_2200_1) ($pout_2300_1) ($pout_2500_1) ($pout_2700_1)
compose l0 values ($pout_1700_0) ($pout_1900_0) ($pout_2100_0) ($pout_2200_0) ($pout_2300_0) ($pout_2500_0) ($pout_2700_0)
let lead = l1 - l0
let crossover = 0
let k = 0
repeat 6
  let here = lead[k]
  let next = lead[k + 1]
  if here ge 0 and next lt 0
    let crossover = mhz[k] + (mhz[k + 1] - mhz[k])*here/(here - next)
  end
  let k = k + 1
end
let lead1700 = lead[0]
let lead2700 = -lead[6]

* take the peaks and the worst third-harmonic ratio over all points
compose vsw0 values ($vsw_1700_0) ($vsw_1900_0) ($vsw_2100_0) ($vsw_2200_0) ($vsw_2300_0) ($vsw_2500_0) ($vsw_2700_0)
compose vct0 values ($vct_1700_0) ($vct_1900_0) ($vct_2100_0) ($vct_2200_0) ($vct_2300_0) ($vct_2500_0) ($vct_2700_0)
compose vct1 values ($vct_1700_1) ($vct_1900_1) ($vct_2100_1) ($vct_2200_1) ($vct_2300_1) ($vct_2500_1) ($vct_2700_1)
compose z30 values ($z3_1700_0) ($z3_1900_0) ($z3_2100_0) ($z3_2200_0) ($z3_2300_0) ($z3_2500_0) ($z3_2700_0)
compose z31 values ($z3_1700_1) ($z3_1900_1) ($z3_2100_1) ($z3_2200_1) ($z3_2300_1) ($z3_2500_1) ($z3_2700_1)
compose zf0 values ($zf_1700_0) ($zf_1900_0) ($zf_2100_0) ($zf_2200_0) ($zf_2300_0) ($zf_2500_0) ($zf_2700_0)
compose zf1 values ($zf_1700_1) ($zf_1900_1) ($zf_2100_1) ($zf_2200_1) ($zf_2300_1) ($zf_2500_1) ($zf_2700_1)
let z3max = max(vecmax(z30/zf0), vecmax(z31/zf1))
let vswmax = vecmax(vsw0)
let vctmax = vecmax(vct1)
let vctmax0 = vecmax(vct0)

* print the summary
echo "ripple_db = $&ripple"
echo "ripple_current_db = $&ripplec"
echo "eff_min_pct = $&effmin"
echo "z3_ratio_max = $&z3max"
echo "crossover_mhz = $&crossover"
echo "lead_1700_db = $&lead1700"
echo "lead_2700_db = $&lead2700"
echo "vsw_open_max_v = $&vswmax"
echo "vct_closed_max_v = $&vctmax"
echo "vct_open_max_v = $&vctmax0"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
