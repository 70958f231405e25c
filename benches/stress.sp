Brovane device stress at full code, code 128 and a code step
* Eight runs, each from its own operating point: full code at 2.2, 1.7 and
* 2.7 GHz in both tertiary states, code 128 at 2.2 GHz (where a disabled
* cell's lv switch sees its highest Vds), and a step from code 0 to 255 at
* 2.2 GHz. Each peak is the largest |Vds|, |Vgs| or |Vgd| over the whole run,
* taken between the device's own terminals. The lv peak covers the unit-cell
* switches, every transistor of the 38 cell drivers and both clock tapers.

.param fc=2.2e9 bsel=1 code_a=255 code_b=255 tstep={6/fc}

* Stop each run after 17 carrier cycles
* Runs of 20 cycles gave the same hv and lv peaks at ff_hot within 0.2 mV at
* both temperatures, and 17 cycles keep each temperature under 20 CPU-minutes.
.param tstop={17/fc}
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

* cell driver transistors: drain, gate and source, by port or inner node
set drvdevices = ( mp4 mn4 mp1 mn1 mp2 mp3 mn3 mn2 mb1 mb2 )
set drvdrains = ( en_n en_n nx nx gated out out out rail mid )
set drvgates = ( en_div en_div clk clk en_n nx nx en_n rail mid )
set drvsources = ( rail vss rail vss rail gated vss vss mid vss )
set drvnodes = ( en_div en_n nx gated rail mid )

* clock taper transistors
set tapdevices = ( mp1 mn1 mp2 mn2 mp3 mn3 mp4 mn4 mb1 mb2 mb3 mb4 )
set tapdrains = ( a a b b c c out out first first_mid rail mid )
set tapgates = ( in in a a b b c c first first_mid rail mid )
set tapsources = ( first vss rail vss rail vss rail vss first_mid vss mid vss )
set tapnodes = ( a b c first first_mid rail mid )

* terminal pairs of one device
set pairs = ( vds vgs vgd )
set firsts = ( lv_drain lv_gate lv_gate )
set seconds = ( lv_source lv_source lv_drain )

set hvmax = 0
set lvmax = 0
set switchmax = 0
set drivermax = 0
set tapermax = 0
set lvwhere = none
set hvwhere = none
set switchwhere = none
set driverwhere = none
set taperwhere = none
set missing = none
set lost = 0

foreach run 1 2 3 4 5 6 7 8
  alterparam fc = $carriers[$run]
  alterparam bsel = $states[$run]
  alterparam code_a = $befores[$run]
  alterparam code_b = $afters[$run]
  reset
  run
  let vcas = v(xdut.vcas)
  let t_vddl = 1e9
  let t_vddl = v(vddl)
  if length(t_vddl) < 2
    set missing = vddl
    set lost = 1
  end
  let t_vss = 0 * t_vddl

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
      let middle = 1e9
      let middle = v({$path}_mid)
      if length(middle) < 2
        set missing = {$path}_mid
        set lost = 1
      end
      let gate = 1e9
      let gate = v(xdut.g_{$half}$gates[$&k])
      if length(gate) < 2
        set missing = xdut.g_{$half}$gates[$&k]
        set lost = 1
      end

      * cascode Vds and Vgs
      let drain_source = vecmax(abs(drain - middle))
      let peak = max(drain_source, vecmax(abs(vcas - middle)))
      if peak > $hvmax
        set hvmax = "$&peak"
        set hvwhere = "$path vds $&drain_source"
      end

      * switch Vds, Vgs and Vgd, source on vss
      let lv_drain = middle
      let lv_gate = gate
      let lv_source = t_vss
      let pair = 1
      while pair <= 3
        let peak = vecmax(abs($firsts[$&pair] - $seconds[$&pair]))
        if peak > $switchmax
          set switchmax = "$&peak"
          set switchwhere = "$path switch $pairs[$&pair]"
        end
        let pair = pair + 1
      end
      let k = k + 1
    end

    * cell drivers
    let k = 0
    while k <= 18
      set cell = xdut.xdrv_{$half}$&k
      let t_clk = 1e9
      let t_clk = v(xdut.ck_{$half})
      let t_out = 1e9
      let t_out = v(xdut.g_{$half}$&k)
      foreach node $drvnodes
        let t_$node = 1e9
        let t_$node = v({$cell}.{$node})
      end
      foreach node clk out $drvnodes
        if length(t_$node) < 2
          set missing = "$cell $node"
          set lost = 1
        end
      end

      let j = 1
      while j <= $#drvdevices
        let lv_drain = t_$drvdrains[$&j]
        let lv_gate = t_$drvgates[$&j]
        let lv_source = t_$drvsources[$&j]
        let pair = 1
        while pair <= 3
          let peak = vecmax(abs($firsts[$&pair] - $seconds[$&pair]))
          if peak > $drivermax
            set drivermax = "$&peak"
            set driverwhere = "$cell $drvdevices[$&j] $pairs[$&pair]"
          end
          let pair = pair + 1
        end
        let j = j + 1
      end
      let k = k + 1
    end

    * clock taper
    set cell = xdut.xclk_{$half}
    let t_in = 1e9
    let t_in = v(clk_{$half})
    let t_out = 1e9
    let t_out = v(xdut.ck_{$half})
    foreach node $tapnodes
      let t_$node = 1e9
      let t_$node = v({$cell}.{$node})
    end
    foreach node in out $tapnodes
      if length(t_$node) < 2
        set missing = "$cell $node"
        set lost = 1
      end
    end

    let j = 1
    while j <= $#tapdevices
      let lv_drain = t_$tapdrains[$&j]
      let lv_gate = t_$tapgates[$&j]
      let lv_source = t_$tapsources[$&j]
      let pair = 1
      while pair <= 3
        let peak = vecmax(abs($firsts[$&pair] - $seconds[$&pair]))
        if peak > $tapermax
          set tapermax = "$&peak"
          set taperwhere = "$cell $tapdevices[$&j] $pairs[$&pair]"
        end
        let pair = pair + 1
      end
      let j = j + 1
    end
  end

  * largest lv figure of the three groups
  set lvmax = $switchmax
  set lvwhere = "$switchwhere"
  if $drivermax > $lvmax
    set lvmax = $drivermax
    set lvwhere = "$driverwhere"
  end
  if $tapermax > $lvmax
    set lvmax = $tapermax
    set lvwhere = "$taperwhere"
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
  echo "stress: run $run done, hv $hvmax lv $lvmax (switches $switchmax, drivers $drivermax, tapers $tapermax)"
  echo "stress: lv peak at $lvwhere"
  echo "stress: driver peak at $driverwhere, taper peak at $taperwhere"
  echo "stress: hv peak at $hvwhere"
  destroy all

  * A node that is not in the netlist leaves the old value, so stop here.
  if $lost > 0
    break
  end
end

if $lost = 0
  echo "hv_max_v = $hvmax"
  echo "lv_max_v = $lvmax"
  echo "switch_lv_max_v = $switchmax"
  echo "driver_lv_max_v = $drivermax"
  echo "taper_lv_max_v = $tapermax"
else
  echo "stress: error, no node $missing in the netlist, no figures printed"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
