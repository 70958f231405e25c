Brovane reference deck, 12 ns of the channel at full code
* CI times this deck at tt and states the whole signoff run, and its longest
* bench, as multiples of its CPU time, so the budget does not depend on the
* machine that runs it.

.param fc=2.2e9 bsel=1 code_a=255 code_b=255 tstep=1n tchange=1
.include benches/fixture.spice
.include benches/stimulus/step.inc

.tran 1p 12n 0 4p

.control
set num_threads=1
save v(out)
run
meas tran out_pp pp v(out) from=6n to=12n
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
