Brovane carry steps at 2.2 GHz
* Codes 0, 15, 16, 31, 32, ..., 239, 240 in the band table's state. Every carry
* 16m-1 to 16m is read against its segment by benches/measure.py, from the
* windows of benches/stimulus/dnl.json.

.param fc=2.2e9
.include benches/fixture.spice
* Loosen the tolerance
* At reltol 1e-3 both seeds at ss_cold read within 0.001 LSB of reltol 1e-4
* (doc/notes/solver-tolerance.md).
.options reltol=1e-3

.include benches/stimulus/dnl.inc

.tran 1p {tstop} 0 4p

.control
set num_threads=1
save v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
run
set wr_singlescale
set wr_vecnames
wrdata dnl.dat v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
