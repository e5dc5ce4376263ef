* cmfb_cm.sp   Output common mode held by the extracted CMFB, fast mode

* ==============================================================================
* cmfb_cm.sp   Output common mode held by the extracted CMFB, fast mode
* ==============================================================================

.include ../spice/ota.spice
.include ../spice/bias.spice
.include ../spice/clockgen.spice

.param vdd    = 3.3
.param tper   = 50n
.param edge   = 0.375n

* By 1.0 us the held common mode is within 0.05 mV of its value at 3 us at all
* three corners, so the holds that end at 1.1375 us and 1.1625 us are read.
.param cycles = 22
.param tfall  = 'cycles*tper + 0.75*tper'
.param trise  = 'tfall + tper/2'
.param tstop  = 'trise + 2n'

* supply ramped from zero, speed high, clock
vdd    vdd       0 PWL(0 0 100n {vdd})
vspeed speed     vdd 0
vclk   clksource 0 PULSE(0 {vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper})
rclk   clksource clk 100

* references
vcmsrc vcmsource 0 1.4
rvcm   vcmsource vcm 1k
iref   vdd ibias 10u

* neighbours
xclk   clk p1 p1b p1e p2 p2b p2e vdd 0                       clockgen
xbias  ibias speed vbn vbnc vbpc vbp vcmi vdd 0              bias
xota   sump sumn voutp voutn vbn vbnc vbpc vcmfb vdd 0        ota
xcmfb  voutp voutn vcm vbp vcmfb p1 p1b p2 p2b vdd 0         cmfb

* hold feedback, one path's sampling capacitor on each side
xcfp1  sump voutp cap_cmim w=12.86u l=12.86u
xcfp2  sump voutp cap_cmim w=12.86u l=12.86u
xcfp3  sump voutp cap_cmim w=12.86u l=12.86u
xcfp4  sump voutp cap_cmim w=12.86u l=12.86u
xcfn1  sumn voutn cap_cmim w=12.86u l=12.86u
xcfn2  sumn voutn cap_cmim w=12.86u l=12.86u
xcfn3  sumn voutn cap_cmim w=12.86u l=12.86u
xcfn4  sumn voutn cap_cmim w=12.86u l=12.86u

* Input bias fixture. The sampler's top-plate switches set the OTA inputs to
* vcmi every cycle, and this bench has no sampler, so 100 kOhm to vcmi gives the
* inputs that level. It is over 12 times the sampling capacitor's reactance at
* the clock rate.
rbiasp vcmi sump 100k
rbiasn vcmi sumn 100k

* output loads
cloadp voutp 0 1p
cloadn voutn 0 1p

.save v(voutp) v(voutn) v(vcm)
.csparam tfall = {tfall}
.csparam trise = {trise}
.tran 0.05n {tstop} 0 1n uic

.control
run

* worse of the two holds, one for each bank across the outputs
let cm_error_mv = 0
foreach at $&tfall $&trise
  meas tran outp find v(voutp) at=$at
  meas tran outn find v(voutn) at=$at
  meas tran reference find v(vcm) at=$at
  let error = 1000*abs((outp + outn)/2 - reference)
  if error > cm_error_mv
    let cm_error_mv = error
  end
end
print cm_error_mv
.endc

.end
