Brovane band, full code at seven carriers in both tertiary states
* One transient a point and state, in the order of benches/stimulus/band.json:
* each carrier from 1.7 to 2.7 GHz, band_sel 1 then 0. The winding Q follows
* the carrier, as the network model sets it from fc.

.param fc=2.2e9 bsel=1 code_a=255 code_b=255 tstep=1n
.param tstop={14/fc}
.include benches/fixture.spice
.include benches/stimulus/step.inc

.tran 1p {tstop} 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
foreach carrier 1.7e9 1.9e9 2.1e9 2.2e9 2.3e9 2.5e9 2.7e9
  foreach state 1 0
    let point = point + 1
    alterparam fc = $carrier
    alterparam bsel = $state
    reset
    save v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
    run
    wrdata band_{$&point}.dat v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
    destroy all
  end
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
