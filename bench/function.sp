* function.sp   Fast-mode DC staircase through both paths

* ==============================================================================
* function.sp   Fast-mode DC staircase through both paths
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include fixture.inc
.include probes.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm cestwopathhold

.param vdd   = 3.3
.param tper  = 50n
.param edge  = 0.375n
.param first = 'tper/4 + edge/2'
.param lead  = 'first + 9.5*tper - 1n'
.param hold  = '2*tper'
.param tstop = 'first + 27*tper'

* each level starts 6 ns after a clock crossing, well clear of both sampling edges
.param t1 = 'first + 11*tper + 6n'
.param ramp = 1n

* supply ramped from zero, so that no operating point is needed; speed and clock
vdd    vdd       0 PWL(0 0 100n {vdd})
vspeed speed     vdd 0
vclk   clksource 0 PULSE(0 {vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper})

* nine differential levels from -0.8 to 0.8 V, full scale, half on each side of vcm
vcmin  common 0 1.4
vhalfp sigp common PWL(0 -0.4 {t1} -0.4 {t1+ramp} -0.3 {t1+hold} -0.3 {t1+hold+ramp} -0.2
+ {t1+2*hold} -0.2 {t1+2*hold+ramp} -0.1 {t1+3*hold} -0.1 {t1+3*hold+ramp} 0
+ {t1+4*hold} 0 {t1+4*hold+ramp} 0.1 {t1+5*hold} 0.1 {t1+5*hold+ramp} 0.2
+ {t1+6*hold} 0.2 {t1+6*hold+ramp} 0.3 {t1+7*hold} 0.3 {t1+7*hold+ramp} 0.4)
vhalfn common sign PWL(0 -0.4 {t1} -0.4 {t1+ramp} -0.3 {t1+hold} -0.3 {t1+hold+ramp} -0.2
+ {t1+2*hold} -0.2 {t1+2*hold+ramp} -0.1 {t1+3*hold} -0.1 {t1+3*hold+ramp} 0
+ {t1+4*hold} 0 {t1+4*hold+ramp} 0.1 {t1+5*hold} 0.1 {t1+5*hold+ramp} 0.2
+ {t1+6*hold} 0.2 {t1+6*hold+ramp} 0.3 {t1+7*hold} 0.3 {t1+7*hold+ramp} 0.4)

.save v(clk) v(voutp) v(voutn) v(sigp) v(sign) v(vdd) i(vdd)
.csparam supply = {vdd}
.csparam lead = {lead}
.csparam tstop = {tstop}
.tran 0.05n {tstop} 0 1n uic

.control
run
write function.raw
echo "lead $&lead" > post.txt
meas tran isupply avg i(vdd) from=$&lead to=$&tstop
let power_mw = -1000*supply*isupply
print power_mw
.endc

.end
