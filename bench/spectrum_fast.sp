* spectrum_fast.sp   Fast-mode coherent spectrum of the held output

* ==============================================================================
* spectrum_fast.sp   Fast-mode coherent spectrum of the held output
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include fixture.inc
.include probes.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm cestwopathhold

.param vdd   = 3.3
.param tper  = 50n
.param edge  = 0.375n
.param lead  = 0.4u
.param tstop = 'lead + 65*tper'

* fin = 15 fs/128 at -1 dBFS, half of the differential swing on each side
.param fin  = '15*2/(128*tper)'
.param half = '0.4*pwr(10, -1/20)'

* supply ramped from zero, so that no operating point is needed; speed and clock
vdd    vdd       0 PWL(0 0 100n {vdd})
vspeed speed     vdd 0
vclk   clksource 0 PULSE(0 {vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper})

* input
vcmin  common 0    1.4
vhalfp sigp   common SIN(0 {half} {fin})
vhalfn common sign   SIN(0 {half} {fin})

.save v(clk) v(voutp) v(voutn) v(vdd) i(vdd)
.csparam supply = {vdd}
.csparam lead = {lead}
.csparam tstop = {tstop}
.tran 0.05n {tstop} 0 2n uic

.control
run
write spectrum.raw
echo "lead $&lead" > post.txt
meas tran isupply avg i(vdd) from=$&lead to=$&tstop
let power_mw = -1000*supply*isupply
print power_mw
.endc

.end
