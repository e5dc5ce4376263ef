* bootstrap_ron.sp   On-resistance of the extracted bootstrap switch

* ==============================================================================
* bootstrap_ron.sp   On-resistance of the extracted bootstrap switch
* ==============================================================================

.include ../spice/bootstrap.spice

.param vdd   = 3.3
.param vin   = 1.4
.param tper  = 50n
.param edge  = 0.3n
.param width = 'tper/2 - 2n'
.param first = 'tper/2'

* The test source draws its current from in and returns it through the switch
* from out, so in keeps its level and out moves by itest times the on-resistance.
* It runs only inside the fifth on phase, from 9 ns to 20 ns, which is nine time
* constants of the 1 pF load with the 1 kOhm source. The drop without it is read
* at the same point of the fourth on phase, so the kick of the switch and any
* leakage cancel.
.param itest = 50u
.param phase = 'first + 4*tper'
.param tstep = 'phase + 9n'
.param tpost = 'phase + 20n'
.param tbase = 'tpost - tper'

* supply ramped from zero, switch drive as p1 and p1b
vdd     vdd        0  PWL(0 0 100n {vdd})
von     onsource   0  PULSE(0 {vdd} {first} {edge} {edge} {width} {tper})
vonb    onbsource  0  PULSE({vdd} 0 {first} {edge} {edge} {width} {tper})
rdrive  onsource   on   100
rdriveb onbsource  onb  100

* input level through the source resistance
vinput  insource   0    DC {vin}
rinput  insource   in   1k

xdut    in out on onb vdd 0  bootstrap

* sampling capacitor, four units to vcmi
vcmi    vcmi  0  DC 1.1
xcs1    out   vcmi  cap_cmim  w=12.86u  l=12.86u
xcs2    out   vcmi  cap_cmim  w=12.86u  l=12.86u
xcs3    out   vcmi  cap_cmim  w=12.86u  l=12.86u
xcs4    out   vcmi  cap_cmim  w=12.86u  l=12.86u

itest   in    out   PULSE(0 {itest} {tstep} 0.1n 0.1n 11n 1)

.save v(in) v(out)
.csparam current = {itest}
.csparam tbase = {tbase}
.csparam tpost = {tpost}

.control
set results = ( )
foreach level 1.0 1.4 1.8
  alterparam vin = $level
  reset
  tran 0.02n $&tpost 0 0.1n uic
  let drop = v(out) - v(in)
  meas tran before find drop at=$&tbase
  meas tran after find drop at=$&tpost
  let resistance = (after - before)/current
  set results = ( $results $&resistance )
end

compose ron_ohm values $results
let ron_1v0_ohm = ron_ohm[0]
let ron_1v4_ohm = ron_ohm[1]
let ron_1v8_ohm = ron_ohm[2]
let ron_max_ohm = vecmax(ron_ohm)
print ron_max_ohm ron_1v0_ohm ron_1v4_ohm ron_1v8_ohm
.endc

.end
