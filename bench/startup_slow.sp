* startup_slow.sp   Power-up with the clock running, slow mode

* ==============================================================================
* startup_slow.sp   Power-up with the clock running, slow mode
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include fixture.inc
.include probes.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm cestwopathhold

.param vdd   = 3.3
.param tper  = 400n
.param edge  = 0.375n
.param first = 'tper/4 + edge/2'
.param tstop = 6.4u

* input levels change 6 ns after a clock crossing, never near a sampling edge
.param t1 = 'first + 6*tper + 6n'
.param t2 = 'first + 9*tper + 6n'
.param t3 = 'first + 12*tper + 6n'

* supply ramp from zero in 1 us; speed low; the clock follows the supply
vdd    vdd       0 PWL(0 0 1u {vdd})
vspeed speed     0 0
vclkunit clkunit 0 PULSE(0 1 {tper/4} {edge} {edge} {tper/2 - edge} {tper})
rclkunit clkunit 0 1meg
bclk   clksource 0 V = v(clkunit)*v(vdd)

* known nonzero differential levels, so that a dead output can't pass
vcmin  common 0    1.4
vhalfp sigp   common PWL(0 0.25 {t1} 0.25 {t1 + 1n} -0.15 {t2} -0.15 {t2 + 1n} 0.35 {t3} 0.35 {t3 + 1n} -0.3)
vhalfn common sign   PWL(0 0.25 {t1} 0.25 {t1 + 1n} -0.15 {t2} -0.15 {t2 + 1n} 0.35 {t3} 0.35 {t3 + 1n} -0.3)

.save v(clk) v(voutp) v(voutn) v(sigp) v(sign) v(vdd)
.tran 0.1n {tstop} 0 2n uic

.control
run
write startup.raw
.endc

.end
