* startup.sp   Power-up with the clock running, fast mode

* ==============================================================================
* startup.sp   Power-up with the clock running, fast mode
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include fixture.inc
.include probes.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm cestwopathhold

.param vdd   = 3.3
.param tper  = 50n
.param edge  = 0.375n
.param first = 'tper/4 + edge/2'
.param tstop = 2u

* input levels change 6 ns after a clock crossing, never near a sampling edge
.param t1 = 'first + 22*tper + 6n'
.param t2 = 'first + 28*tper + 6n'
.param t3 = 'first + 34*tper + 6n'

* supply ramp from zero in 1 us; speed and clock follow it
vdd    vdd       0 PWL(0 0 1u {vdd})
vspeed speed     vdd 0
vclkunit clkunit 0 PULSE(0 1 {tper/4} {edge} {edge} {tper/2 - edge} {tper})
rclkunit clkunit 0 1meg
bclk   clksource 0 V = v(clkunit)*v(vdd)

* known nonzero differential levels, so that a dead output can't pass
vcmin  common 0    1.4
vhalfp sigp   common PWL(0 0.25 {t1} 0.25 {t1 + 1n} -0.15 {t2} -0.15 {t2 + 1n} 0.35 {t3} 0.35 {t3 + 1n} -0.3)
vhalfn common sign   PWL(0 0.25 {t1} 0.25 {t1 + 1n} -0.15 {t2} -0.15 {t2 + 1n} 0.35 {t3} 0.35 {t3 + 1n} -0.3)

.save v(clk) v(voutp) v(voutn) v(sigp) v(sign) v(vdd)
.tran 0.05n {tstop} 0 1n uic

.control
run
write startup.raw
.endc

.end
