Brovane tertiary switch, closed, series resistance at 2.2 GHz

.param fc=2.2e9 i_peak=100m
.param t_close=2n t_drive=30n n_ramp=5 n_settle=20 n_cycles=40
.param w_rf={2*3.141592654*fc}
.param t_to={t_drive + (n_settle + n_cycles)/fc}
.csparam t_from={t_drive + n_settle/fc}
.csparam t_to={t_to}
.csparam i_amp={i_peak}

* supplies, and a band_sel edge that sets the latch whatever its start
Vh vddh 0 dc {vdd}
Vl vddl 0 dc {vlogic}
Vsel sel 0 pwl(0 0 {t_close} 0 {t_close + 100p} {vlogic})

* switch with its capacitor halves
Xdut tp tn sel vddh vddl 0 tertiary_switch

* carrier from t_drive on
* It is a cosine ramped up over whole cycles, so the capacitors take no DC charge.
Bdrive tn tp i=(time > {t_drive}) ? {i_peak} * min(1, (time - {t_drive}) * {fc / n_ramp}) * cos({w_rf} * (time - {t_drive})) : 0
Rp tp 0 1meg
Rn tn 0 1meg

* in-phase and quadrature products of the voltage
* Their averages over whole cycles give the series resistance and reactance.
Bin in_phase 0 v=v(tp, tn) * cos({w_rf} * (time - {t_drive}))
Bquad quadrature 0 v=v(tp, tn) * sin({w_rf} * (time - {t_drive}))

.option method=gear reltol=1e-4
.options klu
.tran 1p {t_to} 0 5p

.control
set num_threads=1
run
echo "tertiary_switch_dc: averaging from $&t_from to $&t_to s"

* A failed measure keeps the value it had, so both start at zero.
let in_avg = 0
let quad_avg = 0
meas tran in_avg avg v(in_phase) from=$&t_from to=$&t_to
meas tran quad_avg avg v(quadrature) from=$&t_from to=$&t_to
if in_avg = 0 or quad_avg = 0
  echo "tertiary_switch_dc: a measure failed"
  quit 1
end
let esr = 2 * in_avg / i_amp
let reactance = 2 * abs(quad_avg) / i_amp
if esr <= 0
  echo "tertiary_switch_dc: no in-phase voltage, so no resistance"
  quit 1
end
let q = reactance / esr
echo "tertiary_switch_dc: reactance $&reactance ohm"
echo "esr_ohm = $&esr"
echo "q = $&q"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
