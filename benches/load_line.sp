Brovane unit finger load line
* One unit finger (nf=1) with its cascode gate from the bias divider and its
* switch gate held high by a cell driver, so the gate sits at the local rail.
* The drain is swept from 0 to 4.4 V, twice the highest VDDH.

Vvddh vddh 0 {vdd}
Vvddl vddl 0 {vlogic}
Vd d 0 0
Xbias vddh vcas 0 cascode_bias
Xdrv vddl vddl g vddl 0 cell_driver
Xcell d g vcas 0 unit_cell nf=1

.options method=gear reltol=1e-4
.dc Vd 0 4.4 0.01

.control
set num_threads=1
run
let id = -i(vd)*1e3
let vdd_now = v(vddh)[0]

* on-resistance at 0.1 V and current at 1 V and at VDDH
meas dc i_100mv find id at=0.1
meas dc i_1v find id at=1.0
meas dc i_vdd find id at=$&vdd_now
let ron_ohm = 100/i_100mv

* knee: drain voltage where the current reaches 90% of its value at VDDH
let i_knee = 0.9*i_vdd
meas dc knee_v when id=$&i_knee rise=1
meas dc vcas_v find v(vcas) at=1.0
meas dc gate_v find v(g) at=1.0

echo "finger_i1v_ma = $&i_1v"
echo "finger_ivdd_ma = $&i_vdd"
echo "finger_ron_ohm = $&ron_ohm"
echo "knee_v = $&knee_v"
echo "knee_ma = $&i_knee"
echo "vcas_v = $&vcas_v"
echo "gate_v = $&gate_v"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
