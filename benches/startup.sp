Brovane start-up of the band switches and cascode bias

.param t_first=10n t_second=160n t_ramp=100n t_edge=200p

* Stop 190 ns after the second supply is up
* A latch that never settles then reads about 190 ns, beyond the 100-ns limit.
.param tstop=450n
.csparam t_stop={tstop}
.param l_tert=1.03n k_tert=0.1 r_tert={2*3.14159265*2.2g*l_tert/12}
.param l_trap=0.34n r_trap={2*3.14159265*2.2g*l_trap/12}

* vddh first, band_sel 0
Vh1 vddh1 0 pwl(0 0 {t_first} 0 {t_first+t_ramp} {vdd})
Vl1 vddl1 0 pwl(0 0 {t_second} 0 {t_second+t_ramp} {vlogic})
Vs1 src1 0 0
Rs1 src1 sel1 1k
Xts1 tp1 tn1 sel1 vddh1 vddl1 0 tertiary_switch
Xcb1 vddh1 vcas1 0 cascode_bias
La1 tp1 ca1 {l_tert}
Ra1 ca1 0 {r_tert}
Lb1 cb1 tn1 {l_tert}
Rb1 0 cb1 {r_tert}
K1 La1 Lb1 {k_tert}
Xtr1 np1 nn1 sel1 vddh1 vddl1 0 trap_switch
Ln1 np1 cn1 {l_trap}
Rn1 cn1 vddh1 {r_trap}
Lm1 dn1 nn1 {l_trap}
Rm1 vddh1 dn1 {r_trap}

* vddh first, band_sel 1, asserted once vddl is up
Vh2 vddh2 0 pwl(0 0 {t_first} 0 {t_first+t_ramp} {vdd})
Vl2 vddl2 0 pwl(0 0 {t_second} 0 {t_second+t_ramp} {vlogic})
Vs2 src2 0 pwl(0 0 {t_second+t_ramp} 0 {t_second+t_ramp+t_edge} {vlogic})
Rs2 src2 sel2 1k
Xts2 tp2 tn2 sel2 vddh2 vddl2 0 tertiary_switch
Xcb2 vddh2 vcas2 0 cascode_bias
La2 tp2 ca2 {l_tert}
Ra2 ca2 0 {r_tert}
Lb2 cb2 tn2 {l_tert}
Rb2 0 cb2 {r_tert}
K2 La2 Lb2 {k_tert}
Xtr2 np2 nn2 sel2 vddh2 vddl2 0 trap_switch
Ln2 np2 cn2 {l_trap}
Rn2 cn2 vddh2 {r_trap}
Lm2 dn2 nn2 {l_trap}
Rm2 vddh2 dn2 {r_trap}

* vddl first, band_sel 0
Vh3 vddh3 0 pwl(0 0 {t_second} 0 {t_second+t_ramp} {vdd})
Vl3 vddl3 0 pwl(0 0 {t_first} 0 {t_first+t_ramp} {vlogic})
Vs3 src3 0 0
Rs3 src3 sel3 1k
Xts3 tp3 tn3 sel3 vddh3 vddl3 0 tertiary_switch
Xcb3 vddh3 vcas3 0 cascode_bias
La3 tp3 ca3 {l_tert}
Ra3 ca3 0 {r_tert}
Lb3 cb3 tn3 {l_tert}
Rb3 0 cb3 {r_tert}
K3 La3 Lb3 {k_tert}
Xtr3 np3 nn3 sel3 vddh3 vddl3 0 trap_switch
Ln3 np3 cn3 {l_trap}
Rn3 cn3 vddh3 {r_trap}
Lm3 dn3 nn3 {l_trap}
Rm3 vddh3 dn3 {r_trap}

* vddl first, band_sel 1, asserted once vddl is up
Vh4 vddh4 0 pwl(0 0 {t_second} 0 {t_second+t_ramp} {vdd})
Vl4 vddl4 0 pwl(0 0 {t_first} 0 {t_first+t_ramp} {vlogic})
Vs4 src4 0 pwl(0 0 {t_first+t_ramp} 0 {t_first+t_ramp+t_edge} {vlogic})
Rs4 src4 sel4 1k
Xts4 tp4 tn4 sel4 vddh4 vddl4 0 tertiary_switch
Xcb4 vddh4 vcas4 0 cascode_bias
La4 tp4 ca4 {l_tert}
Ra4 ca4 0 {r_tert}
Lb4 cb4 tn4 {l_tert}
Rb4 0 cb4 {r_tert}
K4 La4 Lb4 {k_tert}
Xtr4 np4 nn4 sel4 vddh4 vddl4 0 trap_switch
Ln4 np4 cn4 {l_trap}
Rn4 cn4 vddh4 {r_trap}
Lm4 dn4 nn4 {l_trap}
Rm4 vddh4 dn4 {r_trap}

.options method=gear reltol=1e-4
.options klu

.control
set num_threads=1
save v(vddh1) v(vddl1) v(vddh3) v(vddl3) v(vcas1)
save v(xts1.g) v(xts2.g) v(xts3.g) v(xts4.g)
save v(xts1.x1.q) v(xts2.x1.q) v(xts3.x1.q) v(xts4.x1.q)
save v(xts1.x1.qb) v(xts2.x1.qb) v(xts3.x1.qb) v(xts4.x1.qb)
save v(xtr1.g) v(xtr2.g) v(xtr3.g) v(xtr4.g)
save v(xtr1.x1.q) v(xtr2.x1.q) v(xtr3.x1.q) v(xtr4.x1.q)
save v(xtr1.x1.qb) v(xtr2.x1.qb) v(xtr3.x1.qb) v(xtr4.x1.qb)
tran 100p $&t_stop

* Start every measure below zero
* A failed meas keeps the value it had, so each one must be positive afterwards.
let vdd_final = -1
let vlogic_final = -1
let h_up1 = -1
let l_up1 = -1
let h_up3 = -1
let l_up3 = -1
let cross1 = -1
let cross2 = -1
let cross3 = -1
let cross4 = -1
let vcas_end = -1

* Find when both supplies of each order are within 1% of their final values
let t_final = t_stop - 10e-9
meas tran vdd_final find v(vddh1) at=$&t_final
meas tran vlogic_final find v(vddl1) at=$&t_final
let vdd_99 = 0.99*vdd_final
let vlogic_99 = 0.99*vlogic_final
meas tran h_up1 when v(vddh1)=$&vdd_99 rise=1
meas tran l_up1 when v(vddl1)=$&vlogic_99 rise=1
meas tran h_up3 when v(vddh3)=$&vdd_99 rise=1
meas tran l_up3 when v(vddl3)=$&vlogic_99 rise=1
if vdd_final <= 0 or vlogic_final <= 0 or h_up1 <= 0 or l_up1 <= 0 or h_up3 <= 0 or l_up3 <= 0
  echo "startup: a supply measure failed"
  quit 1
end
let up_vddh_first = max(h_up1, l_up1)
let up_vddl_first = max(h_up3, l_up3)
echo "supplies up at $&up_vddh_first s (vddh first) and $&up_vddl_first s (vddl first)"

* Take the worst error of each switch gate and both latch nodes of its shifter
* The latch nodes are held too, because the buffers restore a full-swing gate
* behind a latch that has lost its cross-coupling.
let tert1 = max(abs(v(xts1.g)), max(abs(v(xts1.x1.q)), abs(v(xts1.x1.qb) - vdd_final)))
let tert2 = max(abs(v(xts2.g) - vdd_final), max(abs(v(xts2.x1.q) - vdd_final), abs(v(xts2.x1.qb))))
let tert3 = max(abs(v(xts3.g)), max(abs(v(xts3.x1.q)), abs(v(xts3.x1.qb) - vdd_final)))
let tert4 = max(abs(v(xts4.g) - vdd_final), max(abs(v(xts4.x1.q) - vdd_final), abs(v(xts4.x1.qb))))
let trap1 = max(abs(v(xtr1.g)), max(abs(v(xtr1.x1.q)), abs(v(xtr1.x1.qb) - vdd_final)))
let trap2 = max(abs(v(xtr2.g) - vdd_final), max(abs(v(xtr2.x1.q) - vdd_final), abs(v(xtr2.x1.qb))))
let trap3 = max(abs(v(xtr3.g)), max(abs(v(xtr3.x1.q)), abs(v(xtr3.x1.qb) - vdd_final)))
let trap4 = max(abs(v(xtr4.g) - vdd_final), max(abs(v(xtr4.x1.q) - vdd_final), abs(v(xtr4.x1.qb))))
let miss1 = max(tert1, trap1)
let miss2 = max(tert2, trap2)
let miss3 = max(tert3, trap3)
let miss4 = max(tert4, trap4)

* Measure the error beyond 10% of VDDH about the commanded rails
* The error is forced positive until the supplies are up and negative in the last
* nanosecond, so its last zero crossing always exists and marks the settling.
let band = 0.1*vdd_final
let t_end = t_stop - 1e-9
let before1 = time lt up_vddh_first
let before3 = time lt up_vddl_first
let last = time gt t_end
let err1 = (miss1 - band)*(1 - before1)*(1 - last) + before1 - last
let err2 = (miss2 - band)*(1 - before1)*(1 - last) + before1 - last
let err3 = (miss3 - band)*(1 - before3)*(1 - last) + before3 - last
let err4 = (miss4 - band)*(1 - before3)*(1 - last) + before3 - last
meas tran cross1 when err1=0 cross=LAST
meas tran cross2 when err2=0 cross=LAST
meas tran cross3 when err3=0 cross=LAST
meas tran cross4 when err4=0 cross=LAST
if cross1 <= 0 or cross2 <= 0 or cross3 <= 0 or cross4 <= 0
  echo "startup: a settling measure failed"
  quit 1
end
let settle1 = max(0, (cross1 - up_vddh_first)*1e9)
let settle2 = max(0, (cross2 - up_vddh_first)*1e9)
let settle3 = max(0, (cross3 - up_vddl_first)*1e9)
let settle4 = max(0, (cross4 - up_vddl_first)*1e9)
echo "settling in ns: vddh first $&settle1 (band_sel 0), $&settle2 (band_sel 1)"
echo "settling in ns: vddl first $&settle3 (band_sel 0), $&settle4 (band_sel 1)"
let settle_ns = max(max(settle1, settle2), max(settle3, settle4))
echo "settle_ns = $&settle_ns"

* Report the bias ratio at the end for information
let t_from = t_stop - 100e-9
meas tran vcas_end avg v(vcas1) from=$&t_from to=$&t_final
if vcas_end <= 0
  echo "startup: the bias measure failed"
  quit 1
end
let vcas_ratio = vcas_end/vdd_final
echo "vcas_ratio = $&vcas_ratio"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
