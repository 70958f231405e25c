* Brovane output network
* Band table: band_sel = 1 (tertiary and trap switches closed) serves 1.7 GHz up to
* 2.3 GHz, band_sel = 0 serves every carrier above 2.3 GHz up to 2.7 GHz.

.subckt output_network d_p d_n vddh out t_p t_n n_p n_n vss fc=2.2e9

* set the winding values
* Every winding has Q = 12 at fc, so a bench that sweeps frequency must set fc at each point.
.param q = 12
* whole primary 2.37 nH, for 39 ohms at -8 degrees between the drains at 2.2 GHz with Cd, the
* devices and the closed trap
.param lp = 0.659n
* secondary 3.93 nH, with Co a broad match to 50 ohms that keeps both drive models within 0.7 dB
.param ls = 3.934n
* whole tertiary 7.21 nH, Lt/Ls 1.83, so that each state leads at its own band edge with the
* tertiary switch's Ct (0.64 pF a half). With 20% less Lt the open state leads 2.7 GHz by only 0.04 dB.
.param lt = 3.278n

* set the couplings
* Each figure below is the coupling between whole windings, and the expression gives the half-winding value.
* kpp is an estimate for stacked primary halves and ktt for single-turn tertiary halves,
* with no field solution behind them.
* Strongly coupled primary halves leave an even-mode inductance of only 0.2 x lp. With kpp = 0.1
* the even-mode resonance sat at 2.3 GHz, and the first cycle after a code step lifted one drain to
* 5.6 V at ff_hot. It now sits near 6 GHz, where the even harmonics still add 0.2 to 0.4 V to the
* drain peak at ff, -40 C.
.param kpp = 0.8
.param ktt = 0.1
* kps is at the top of what stacked windings reach on chip, and it sets the passive efficiency.
* kst 0.58 lets the closed tertiary pull the secondary enough to lead at the low band edge, and
* kpt 0.20 is the search's upper bound.
.param kps = {0.80*sqrt((1 + kpp)/2)}
.param kst = {0.58*sqrt((1 + ktt)/2)}
.param kpt = {0.20*sqrt((1 + kpp)*(1 + ktt))/2}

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
* switch's Cn (1.45 pF) it puts the trap's zero at 7.2 GHz with the switch closed and,
* with Cn in series with the 1.95 pF node capacitor, at 9.5 GHz with it open.
.param ltrap = 0.340n
Ln1 d_p n1 {ltrap}
Rn1 n1 n_p {6.283185307*fc*ltrap/q}
Ln2 d_n n2 {ltrap}
Rn2 n2 n_n {6.283185307*fc*ltrap/q}

* tune the drains, 1.86 pF each
* With the devices' own capacitance (1.14 pF a half) and the drawn array's drain wiring (0.41 pF)
* they set the drain tank. A smaller Cd lets the 3f and 5f ratios of the closed state pass 0.3
* between 1.7 and 2 GHz, and a larger one widens the current-drive ripple past 0.7 dB.
Xcdp d_p vss cap_cmim w=35.1e-6 l=35.1e-6
Xcdn d_n vss cap_cmim w=35.1e-6 l=35.1e-6

* tune the output, 0.45 pF
* It balances the current-drive ripple between the band edges, and 0.35 or 0.6 pF widen it to 0.9 dB or more.
Xco out vss cap_cmim w=17.4e-6 l=17.4e-6

* decouple the centre tap, 20 pF
* It holds the centre tap within about 2 ohms of vss at the second harmonic, where the even-mode drain current returns.
Xcc1 vddh vss cap_cmim w=57.7e-6 l=57.7e-6
Xcc2 vddh vss cap_cmim w=57.7e-6 l=57.7e-6
Xcc3 vddh vss cap_cmim w=57.7e-6 l=57.7e-6
Xcc4 vddh vss cap_cmim w=57.7e-6 l=57.7e-6

.ends output_network
