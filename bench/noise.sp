* noise.sp   Input-referred noise estimate of the frozen hold

* ==============================================================================
* noise.sp   Input-referred noise estimate of the frozen hold
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include fixture.inc
.include hold.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm cestwopathhold

.param vdd    = 3.3
.param tper   = 50n
.param edge   = 0.375n
.param pulses = 14
* The clock receiver is AC-coupled, so once clk stops its slicer input drifts toward the trip
* point and the phases can flip after about 1 us. The frozen hold is therefore kept to 200 ns,
* which is over 100 time constants of the hold loop.
.param tstop  = 'pulses*tper + 200n'

* supply, speed and a clock that stops low after its last pulse, so path A holds
vdd    vdd       0 DC {vdd} PWL(0 0 100n {vdd})
vspeed speed     vdd 0
vclk   clksource 0 PULSE(0 {vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper} {pulses})

* quiet input at the common mode
vsigp  sigp      0 DC 1.4 AC 1
vsign  sign      0 1.4

* absolute temperature for kT/C, and the sampling capacitance at this corner
btemp  kelvin    0 V = temper + 273.15
.csparam sampling = {1p*cap_carea/1.5e-15}

.tran 0.1n {tstop} 0 1n uic

.control
run
.include hold_control.inc

* output noise of the hold loop over the hold gain, which is one by construction
* Without noopiter the noise analysis stops in its own operating point, which needs gmin stepping.
option noopiter
option keepopinfo
noise v(voutp,voutn) vsigp dec 20 1 10G
set opback = 2
.include analysis_op.inc
let output_uv = 1e6*onoise_total
let ktc_uv = 1e6*sqrt(2*1.380649e-23*op1.v(kelvin)/const.sampling)
let input_noise_uv = sqrt(output_uv^2 + ktc_uv^2)
print output_uv ktc_uv input_noise_uv
.endc

.end
