Brovane channel, code staircase at 2.2 GHz
* Codes 0, 1, 2, 4, 8, 16, 32, ..., 240, 255 in the state that the band table
* gives 2.2 GHz, then a step from code 0 to 255. The other state is printed by
* the band bench beside the crossover. benches/channel.py fills in the paths of the
* corner's header, the netlist and the run folder, runs this deck from the
* project's root, and reads the windows of benches/stimulus/channel.json.

.include @HEADER@
.include @NETLIST@
.param fc=2.2e9
.include benches/fixture.spice
* Loosen the tolerance
* At reltol 1e-3 every figure of this bench moved by less than its resolution at
* tt and at the corner nearest its limit, for about half the CPU time
* (doc/notes/solver-tolerance.md).
.options reltol=1e-3

.include benches/stimulus/channel.inc

.tran 1p {tstop} 0 4p

.control
set num_threads=1
save v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
run
set wr_singlescale
set wr_vecnames
wrdata @DIR@/channel.dat v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
.endc
.end
