Brovane cell array, LSB weights at DC
* Each cell is turned on alone with both drains held at 0.1 V, so the switches
* sit in triode as they do at the peak of the RF swing. Its current is read
* against MSB cell 0 of the same half, less the current with every gate off.
* The figure is the worst departure of an LSB cell from its binary weight, in
* LSB, where one LSB is a sixteenth of the MSB cell's current.

.param v_drain=0.1

* hold the drains, the cascode bias and the gate level
Vdp d_p 0 dc {v_drain}
Vdn d_n 0 dc {v_drain}
Vcas vcas 0 dc {0.72*vdd}
Von on 0 dc {0.95*vlogic}

* start with every gate off
Vg_p0 g_p0 0 dc 0
Vg_p1 g_p1 0 dc 0
Vg_p2 g_p2 0 dc 0
Vg_p3 g_p3 0 dc 0
Vg_p4 g_p4 0 dc 0
Vg_p5 g_p5 0 dc 0
Vg_p6 g_p6 0 dc 0
Vg_p7 g_p7 0 dc 0
Vg_p8 g_p8 0 dc 0
Vg_p9 g_p9 0 dc 0
Vg_p10 g_p10 0 dc 0
Vg_p11 g_p11 0 dc 0
Vg_p12 g_p12 0 dc 0
Vg_p13 g_p13 0 dc 0
Vg_p14 g_p14 0 dc 0
Vg_p15 g_p15 0 dc 0
Vg_p16 g_p16 0 dc 0
Vg_p17 g_p17 0 dc 0
Vg_p18 g_p18 0 dc 0
Vg_n0 g_n0 0 dc 0
Vg_n1 g_n1 0 dc 0
Vg_n2 g_n2 0 dc 0
Vg_n3 g_n3 0 dc 0
Vg_n4 g_n4 0 dc 0
Vg_n5 g_n5 0 dc 0
Vg_n6 g_n6 0 dc 0
Vg_n7 g_n7 0 dc 0
Vg_n8 g_n8 0 dc 0
Vg_n9 g_n9 0 dc 0
Vg_n10 g_n10 0 dc 0
Vg_n11 g_n11 0 dc 0
Vg_n12 g_n12 0 dc 0
Vg_n13 g_n13 0 dc 0
Vg_n14 g_n14 0 dc 0
Vg_n15 g_n15 0 dc 0
Vg_n16 g_n16 0 dc 0
Vg_n17 g_n17 0 dc 0
Vg_n18 g_n18 0 dc 0

Xdut d_p d_n
+ g_p0 g_p1 g_p2 g_p3 g_p4 g_p5 g_p6 g_p7 g_p8 g_p9 g_p10 g_p11 g_p12 g_p13 g_p14 g_p15 g_p16 g_p17 g_p18
+ g_n0 g_n1 g_n2 g_n3 g_n4 g_n5 g_n6 g_n7 g_n8 g_n9 g_n10 g_n11 g_n12 g_n13 g_n14 g_n15 g_n16 g_n17 g_n18
+ vcas 0 cell_array

.control
set num_threads=1
op
set von = "$&v(on)"
set off_p = "$&i(vdp)"
set off_n = "$&i(vdn)"
echo "cell_array_dc: gates off, $&i(vdp) A and $&i(vdn) A"

* turn on MSB cell 0, then the LSB cells of 8, 4, 2 and 1 fingers
set worst = 0
foreach cell 0 15 16 17 18
  alter vg_p$cell dc = $von
  alter vg_n$cell dc = $von
  op
  let on_p = $off_p - i(vdp)
  let on_n = $off_n - i(vdn)
  alter vg_p$cell dc = 0
  alter vg_n$cell dc = 0
  echo "cell_array_dc: cell $cell, $&on_p A on d_p and $&on_n A on d_n"
  if $cell = 0
    set msb_p = "$&on_p"
    set msb_n = "$&on_n"
  else
    let weight = 2^(18 - $cell)
    let error_p = abs(16 * on_p / $msb_p - weight)
    let error_n = abs(16 * on_n / $msb_n - weight)
    echo "cell_array_dc: cell $cell is $&error_p LSB off on d_p and $&error_n LSB off on d_n"
    if error_p > $worst
      set worst = "$&error_p"
    end
    if error_n > $worst
      set worst = "$&error_n"
    end
  end
end

* A cell that draws no current leaves the figure meaningless.
if $msb_p <= 0 or $msb_n <= 0
  echo "cell_array_dc: MSB cell 0 draws no current"
  quit 1
end

* turn every cell on for the on-resistance of each half
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  alter vg_p$cell dc = $von
  alter vg_n$cell dc = $von
end
op
let ron_p = v(d_p) / ($off_p - i(vdp))
let ron_n = v(d_n) / ($off_n - i(vdn))
echo "cell_array_dc: full code, $&ron_p ohm on d_p and $&ron_n ohm on d_n"
echo "lsb_weight_err_lsb = $worst"
echo "ron_half_ohm = $&ron_p"
echo "ron_half_ohm = $&ron_n"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
