* settling.sp   Full-scale step settling of each path, fast mode

* ==============================================================================
* settling.sp   Full-scale step settling of each path, fast mode
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include fixture.inc
.include probes.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm cestwopathhold

.param vdd    = 3.3
.param tper   = 50n
.param edge   = 0.375n
.param pulses = 8
.param first  = 'tper/4 + edge/2'
.param tstep  = 'first + (pulses - 1)*tper + 3n'
.param tend   = 'first + pulses*tper'
* The clock receiver is AC-coupled, so once clk stops its slicer input drifts toward the trip
* point and the phases can flip after about 1 us. The frozen hold is therefore kept to 200 ns,
* which is over 100 time constants of the hold loop.
.param tstop  = 'tend + 200n'

* clock stops after its last pulse, low (path A holds) or, with pol = 1, high (path B holds)
.param pol = 0
.param dir = 1

* supply ramped from zero, so that no operating point is needed; speed and clock
vdd    vdd       0 PWL(0 0 100n {vdd})
vspeed speed     vdd 0
vclk   clksource 0 PULSE({pol*vdd} {(1 - pol)*vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper} {pulses})

* step from one end of full scale to the other while the holding path tracks
vcmin  common 0    1.4
vhalfp sigp   common PWL(0 {-0.4*dir} {tstep} {-0.4*dir} {tstep + 0.5n} {0.4*dir})
vhalfn common sign   PWL(0 {-0.4*dir} {tstep} {-0.4*dir} {tstep + 0.5n} {0.4*dir})

.save v(clk) v(voutp) v(voutn) v(vdd)
.csparam tend = {tend}
.csparam lead = {tend - 8*tper}
.csparam tstop = {tstop}
.csparam tlate = {tstop - 20n}
.tran 0.05n {tstop} 0 1n uic

.control
echo "lead $&lead" > post.txt
let worst = 0
let farthest = 0
foreach pol 0 1
  foreach dir 1 -1
    alterparam pol = $pol
    alterparam dir = $dir
    reset
    run
    write settling_{$pol}_{$dir}.raw
    let vout = v(voutp) - v(voutn)
    meas tran vend find vout at=$&tend
    meas tran vsettled avg vout from=$&tlate to=$&tstop
    let error = 100*abs(vend - vsettled)/1.6
    if error > worst
      let worst = error
    end
    let missed = 100*abs(vsettled - 0.8*$dir)/1.6
    if missed > farthest
      let farthest = missed
    end
  end
end
let error_pct = worst
let full_scale_error_pct = farthest
print error_pct full_scale_error_pct
.endc

.end
