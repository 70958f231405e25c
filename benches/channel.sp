Brovane channel, code staircase at 2.2 GHz
* Codes 0, 1, 2, 4, 8, 16, 32, ..., 240, 255 in the low-band state (band_sel 1),
* then 255 in the high-band state. benches/measure.py reads the windows of
* benches/stimulus/channel.json.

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
wrdata channel.dat v(out) v(vddh) i(vvddh) v(vddl) i(vvddl) v(xdut.vcas)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
