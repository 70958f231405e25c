Brovane channel, code staircase at 2.2 GHz
* Codes 0, 1, 2, 4, 8, 16, 32, ..., 240, 255 in the low-band state (band_sel 1),
* then 255 in the high-band state. benches/channel.py fills in the paths of the
* corner's header, the netlist and the run folder, runs this deck from the
* project's root, and reads the windows of benches/stimulus/channel.json.

.include @HEADER@
.include @NETLIST@
.param fc=2.2e9
.include benches/fixture.spice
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
