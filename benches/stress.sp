Brovane device stress at full code, code 128 and a code step
* Eight runs, each from its own operating point: full code at 2.2, 1.7 and
* 2.7 GHz in both tertiary states, code 128 at 2.2 GHz (where a disabled
* cell's lv switch sees its highest Vds), and a step from code 0 to 255 at
* 2.2 GHz. Each peak is the largest |Vds|, |Vgs| or |Vgd| over the whole run.

.param fc=2.2e9 bsel=1 code_a=255 code_b=255 tstep={6/fc}
.param tstop={20/fc}
.include benches/fixture.spice
.include benches/stimulus/step.inc

.tran 1p {tstop} 0 4p

.control
set num_threads=1

* runs: carrier, band_sel, code before and after the step
set carriers = ( 2.2e9 2.2e9 1.7e9 1.7e9 2.7e9 2.7e9 2.2e9 2.2e9 )
set states = ( 1 0 1 0 1 0 1 1 )
set befores = ( 255 255 255 255 255 255 128 0 )
set afters = ( 255 255 255 255 255 255 128 255 )

* unit-cell segments of one half, with the cell driver of each
set cells = ( xm0 xm0 xm0 xm0 xm1 xm1 xm1 xm1 xm2 xm2 xm2 xm2 xm3 xm3 xm3 xm3 xm4 xm4 xm4 xm4 xm5
+ xm5 xm5 xm5 xm6 xm6 xm6 xm6 xm7 xm7 xm7 xm7 xm8 xm8 xm8 xm8 xm9 xm9 xm9 xm9 xm10 xm10 xm10 xm10
+ xm11 xm11 xm11 xm11 xm12 xm12 xm12 xm12 xm13 xm13 xm13 xm13 xm14 xm14 xm14 xm14 xb3 xb3 xb2 xb1
+ xb0 )
set segments = ( 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1
+ 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 0 0 0 )
set gates = ( 0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 4 4 4 4 5 5 5 5 6 6 6 6 7 7 7 7 8 8 8 8 9 9 9 9 10 10
+ 10 10 11 11 11 11 12 12 12 12 13 13 13 13 14 14 14 14 15 15 16 17 18 )
set hvmax = 0
set lvmax = 0
set logicmax = 0
set lvwhere = none
set hvwhere = none

foreach run 1 2 3 4 5 6 7 8
  alterparam fc = $carriers[$run]
  alterparam bsel = $states[$run]
  alterparam code_a = $befores[$run]
  alterparam code_b = $afters[$run]
  reset
  run
  let vcas = v(xdut.vcas)
  let vddl = v(vddl)

  foreach half p n
    let drain = v(d_{$half})

    * cascode gate to drain
    let peak = vecmax(abs(vcas - drain))
    if peak > $hvmax
      set hvmax = "$&peak"
      set hvwhere = "cascode gate to drain d_$half"
    end

    let k = 1
    while k <= $#cells
      * The drawn array labels each segment's switch drain as xm3_xp1_mid.
      set path = xdut.xarr.$cells[$&k]_x{$half}$segments[$&k]
      let middle = v({$path}_mid)
      let gate = v(xdut.g_{$half}$gates[$&k])

      * cascode Vds and Vgs
      let drain_source = vecmax(abs(drain - middle))
      let peak = max(drain_source, vecmax(abs(vcas - middle)))
      if peak > $hvmax
        set hvmax = "$&peak"
        set hvwhere = "$path vds $&drain_source"
      end

      * switch Vds, Vgs and Vgd
      let drain_source = vecmax(abs(middle))
      let gate_source = vecmax(abs(gate))
      let peak = max(drain_source, max(gate_source, vecmax(abs(gate - middle))))
      if peak > $lvmax
        set lvmax = "$&peak"
        set lvwhere = "$path vds $&drain_source vgs $&gate_source"
      end
      let k = k + 1
    end

    * drivers, every node against both rails
    let k = 0
    while k <= 18
      foreach node nx n1 rail
        let level = v(xdut.xdrv_{$half}{$&k}.{$node})
        let peak = max(vecmax(abs(level)), vecmax(abs(vddl - level)))
        if peak > $logicmax
          set logicmax = "$&peak"
        end
      end
      let k = k + 1
    end

    * clock taper
    foreach node a b c
      let level = v(xdut.xclk_{$half}.{$node})
      let peak = max(vecmax(abs(level)), vecmax(abs(vddl - level)))
      if peak > $logicmax
        set logicmax = "$&peak"
      end
    end
    let level = v(xdut.ck_{$half})
    let peak = max(vecmax(abs(level)), vecmax(abs(vddl - level)))
    if peak > $logicmax
      set logicmax = "$&peak"
    end
  end

  * tertiary switch
  let peak = max(vecmax(abs(v(xdut.xtert.a) - v(xdut.xtert.b))), vecmax(abs(v(xdut.xtert.g) - v(xdut.xtert.a))))
  let peak = max(peak, vecmax(abs(v(xdut.xtert.g) - v(xdut.xtert.b))))
  if peak > $hvmax
    set hvmax = "$&peak"
    set hvwhere = "tertiary switch"
  end

  * level shifter, every node against both rails
  let vddh = v(vddh)
  foreach node xtert.g xtert.gb xtert.x1_q xtert.x1_qb xtert.x1_inb
    let level = v(xdut.{$node})
    let peak = max(vecmax(abs(level)), vecmax(abs(vddh - level)))
    if peak > $hvmax
      set hvmax = "$&peak"
      set hvwhere = "level shifter node $node"
    end
  end
  echo "stress: run $run done, hv $hvmax lv $lvmax logic $logicmax"
  echo "stress: lv peak at $lvwhere"
  echo "stress: hv peak at $hvwhere"
  destroy all
end

echo "hv_max_v = $hvmax"
echo "lv_max_v = $lvmax"
echo "logic_lv_max_v = $logicmax"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
