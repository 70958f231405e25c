Brovane trap switch, closed, series resistance at 2.2 GHz

.param fc=2.2e9 i_peak=40m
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
Xdut np nn sel vddh vddl 0 trap_switch

* carrier from t_drive on
* The 40 mA peak is an estimate of the closed trap's current at full code, about
* 30 mA at the carrier from the drain swing and the trap's reactance, plus a share
* of third harmonic. The cosine is ramped up over whole cycles, so the capacitors
* take no DC charge.
Bdrive nn np i=(time > {t_drive}) ? {i_peak} * min(1, (time - {t_drive}) * {fc / n_ramp}) * cos({w_rf} * (time - {t_drive})) : 0
Rp np 0 1meg
Rn nn 0 1meg

* in-phase and quadrature products of the voltage
Bin in_phase 0 v=v(np, nn) * cos({w_rf} * (time - {t_drive}))
Bquad quadrature 0 v=v(np, nn) * sin({w_rf} * (time - {t_drive}))

.option method=gear reltol=1e-4
.options klu
.tran 1p {t_to} 0 5p

.control
set num_threads=1
save v(in_phase) v(quadrature) v(xdut.g)
run
echo "trap_switch_dc: averaging from $&t_from to $&t_to s"

* Start both averages at zero
* A failed measure keeps the value it had.
let in_avg = 0
let quad_avg = 0
let gate = 0
meas tran in_avg avg v(in_phase) from=$&t_from to=$&t_to
meas tran quad_avg avg v(quadrature) from=$&t_from to=$&t_to
meas tran gate avg v(xdut.g) from=$&t_from to=$&t_to
if in_avg = 0 or quad_avg = 0 or gate = 0
  echo "trap_switch_dc: a measure failed"
  quit 1
end
echo "trap_switch_dc: switch gate $&gate V"

* Convert the averages to resistance and reactance
let esr = 2 * in_avg / i_amp
let reactance = 2 * abs(quad_avg) / i_amp
if esr <= 0
  echo "trap_switch_dc: no in-phase voltage, so no resistance"
  quit 1
end
let q = reactance / esr
echo "trap_switch_dc: reactance $&reactance ohm"
echo "esr_ohm = $&esr"
echo "q = $&q"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
