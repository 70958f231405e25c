Brovane band, full code at the six band points
* One transient a point, in the order of benches/stimulus/band.json: every
* point in the state that the band table gives it, and the two points beside
* the crossover in the other state too. The winding Q follows the carrier, as
* the network model sets it from fc.

.param fc=2.2e9 bsel=1 code_a=255 code_b=255 tstep=1n tchange=1
.param tstop={14/fc}
.include benches/fixture.spice
* Loosen the tolerance
* At reltol 1e-3 the ripple moved by 0.004 dB and every point by 0.006 dB or
* less at tt (doc/notes/solver-tolerance.md).
.options reltol=1e-3

.include benches/stimulus/step.inc

.tran 1p {tstop} 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* runs, as benches/stimulus.py prints them
set carriers = ( 1.7e9 1.9e9 2.1e9 2.3e9 2.3e9 2.5e9 2.5e9 2.7e9 )
set states = ( 1 1 1 1 0 0 1 0 )

foreach point 1 2 3 4 5 6 7 8
  alterparam fc = $carriers[$point]
  alterparam bsel = $states[$point]
  reset
  save v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
  run
  wrdata band_{$point}.dat v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
  destroy all
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
