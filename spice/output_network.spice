* Brovane output network
* Band table: band_sel = 1 (tertiary and trap switches closed) serves 1.7 GHz up to
* 2.3 GHz, band_sel = 0 serves every carrier above 2.3 GHz up to 2.7 GHz.

.subckt output_network d_p d_n vddh out t_p t_n n_p n_n vss fc=2.2e9

* set the winding values
* Every winding has Q = 12 at fc, so a bench that sweeps frequency must set fc at each point.
.param q = 12
* whole primary 2.41 nH, for 41.4 ohms between the drains at 2.2 GHz with Cd, the devices and the trap
.param lp = 0.669n
* secondary 3.61 nH, resonated by Co and the 50-ohm load
.param ls = 3.610n
* whole tertiary 6.03 nH, Lt/Ls 1.67
.param lt = 2.740n

* set the couplings
* Each figure below is the coupling between whole windings, and the expression gives the half-winding value.
* kpp is an estimate for stacked primary halves and ktt for single-turn tertiary halves,
* with no field solution behind them.
* Strongly coupled primary halves leave an even-mode inductance of only 0.2 x lp, which puts
* the even-mode resonance with the drain capacitance well above the second harmonic. With
* kpp = 0.1 it sat at 2.3 GHz, and the first cycle after a code step lifted one drain to 5.6 V at ff_hot.
.param kpp = 0.8
.param ktt = 0.1
* kps is at the top of what stacked windings reach on chip, and it sets the passive efficiency.
* kst sets how far the closed tertiary pulls the secondary, and kpt is kept small.
.param kps = {0.80*sqrt((1 + kpp)/2)}
.param kst = {0.49*sqrt((1 + ktt)/2)}
.param kpt = {0.12*sqrt((1 + kpp)*(1 + ktt))/2}

* wind the primary halves about the centre tap
Lp1 d_p p1 {lp}
Rp1 p1 vddh {6.283185307*fc*lp*(1 + kpp)/q}
Lp2 vddh p2 {lp}
Rp2 p2 d_n {6.283185307*fc*lp*(1 + kpp)/q}

* wind the secondary
Ls out s1 {ls}
Rs s1 vss {6.283185307*fc*ls/q}

* wind the tertiary halves about vss
Lt1 t_p t1 {lt}
Rt1 t1 vss {6.283185307*fc*lt*(1 + ktt)/q}
Lt2 vss t2 {lt}
Rt2 t2 t_n {6.283185307*fc*lt*(1 + ktt)/q}

* couple the windings, dots on the first node of each inductor
* Both halves of one winding couple equally to every other winding, so an even-mode drain current links nothing.
Kpp Lp1 Lp2 {kpp}
Ktt Lt1 Lt2 {ktt}
Kps1 Lp1 Ls {kps}
Kps2 Lp2 Ls {kps}
Kst1 Lt1 Ls {kst}
Kst2 Lt2 Ls {kst}
Kpt11 Lp1 Lt1 {kpt}
Kpt12 Lp1 Lt2 {kpt}
Kpt21 Lp2 Lt1 {kpt}
Kpt22 Lp2 Lt2 {kpt}

* wind the trap inductors
* Each Ln sits outside the transformer core, uncoupled, with its own Q = 12 at fc. With the trap
* switch's Cn (1.17 pF) it puts the trap's zero at 6.5 GHz with the switch closed and,
* with Cn in series with the 0.85 pF node capacitor, at 10.0 GHz with it open.
.param ltrap = 0.515n
Ln1 d_p n1 {ltrap}
Rn1 n1 n_p {6.283185307*fc*ltrap/q}
Ln2 d_n n2 {ltrap}
Rn2 n2 n_n {6.283185307*fc*ltrap/q}

* tune the drains, 1.82 pF each
* With the devices' own capacitance (1.14 pF a half) and the drawn array's drain wiring (0.41 pF)
* they set the drain tank, and with the trap they keep the 3f, 5f and 7f drain impedances within
* their budgets over the band.
Xcdp d_p vss cap_cmim w=34.8e-6 l=34.8e-6
Xcdn d_n vss cap_cmim w=34.8e-6 l=34.8e-6

* tune the output, 0.61 pF
Xco out vss cap_cmim w=20.1e-6 l=20.1e-6

* decouple the centre tap, 20 pF
* It holds the centre tap within about 2 ohms of vss at the second harmonic, where the even-mode drain current returns.
Xcc1 vddh vss cap_cmim w=57.7e-6 l=57.7e-6
Xcc2 vddh vss cap_cmim w=57.7e-6 l=57.7e-6
Xcc3 vddh vss cap_cmim w=57.7e-6 l=57.7e-6
Xcc4 vddh vss cap_cmim w=57.7e-6 l=57.7e-6

.ends output_network
