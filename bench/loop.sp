* loop.sp   Hold-loop and common-mode loop gain of the frozen hold, both modes

* ==============================================================================
* loop.sp   Hold-loop and common-mode loop gain of the frozen hold, both modes
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include loop_top.inc
.include fixture.inc
.include hold.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm sump_ota sumn_ota vcmfb_ota cestwopathhold_loop

* Both loops are broken at the OTA's own side: a series voltage source and a shunt current
* source at each break give the return ratio by Middlebrook's double injection.
vbreakp sump_ota  xdut.sump  DC 0 AC 0
vbreakn sumn_ota  xdut.sumn  DC 0 AC 0
vbreakc vcmfb_ota xdut.vcmfb DC 0 AC 0
iinjp   0 xdut.sump  DC 0 AC 0
iinjn   0 xdut.sumn  DC 0 AC 0
iinjc   0 xdut.vcmfb DC 0 AC 0

.param vdd    = 3.3
.param fast   = 1
.param tper   = 'fast > 0.5 ? 50n : 400n'
.param edge   = 0.375n
.param pulses = 'fast > 0.5 ? 14 : 5'
* The clock receiver is AC-coupled, so once clk stops its slicer input drifts toward the trip
* point and the phases can flip after about 1 us. The frozen hold is therefore kept to 200 ns,
* which is over 100 time constants of the hold loop.
.param tstop  = 'pulses*tper + 200n'

* supply, speed and a clock that stops low after its last pulse, so path A holds
vdd    vdd       0 DC {vdd} PWL(0 0 100n {vdd})
vspeed speed     0 DC {fast*vdd} PWL(0 0 100n {fast*vdd})
vclk   clksource 0 PULSE(0 {vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper} {pulses})

* quiet input at the common mode
vsigp  sigp      0 1.4
vsign  sign      0 1.4

.tran 0.1n {tstop} 0 1n uic

.control
foreach mode 1 0
  alterparam fast = $mode
  reset
  run

  * With the drawn sampler the frozen hold's operating point at ss_cold failed
  * by every stepping method; a 1e12 Ohm shunt on each node lets gmin stepping
  * finish, and op_error_mv still holds the result to the settled hold.
  option rshunt=1e12
  .include hold_control.inc
  option keepopinfo
  set opback = 1

  * differential loop: voltage, then current injection
  alter @vbreakp[acmag] = 0.5
  alter @vbreakn[acmag] = -0.5
  ac dec 10 1k 10G
  .include analysis_op.inc
  let tv = -(v(xdut.sump) - v(xdut.sumn))/(v(sump_ota) - v(sumn_ota))
  set voltageplot = $curplot
  alter @vbreakp[acmag] = 0
  alter @vbreakn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = -1
  ac dec 10 1k 10G
  .include analysis_op.inc
  let ota = -(i(vbreakp) - i(vbreakn))
  let ti = (2 - ota)/ota
  let tv = {$voltageplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopdeg = 180/pi*cph(loop)
  meas ac crossing when loopdb=0 fall=1
  meas ac phase find loopdeg at=crossing
  let turns = 360*floor(loopdeg[0]/360 + 0.5)
  let margin = 180 + phase - turns
  if abs(loopdeg[0] - turns) > 20
    echo "Error: the loop gain is not negative feedback at 1 kHz"
  end
  set dm = "$&margin"
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * common-mode loop at the load gates
  alter @vbreakc[acmag] = 1
  ac dec 10 1k 10G
  .include analysis_op.inc
  let tv = -v(xdut.vcmfb)/v(vcmfb_ota)
  set voltageplot = $curplot
  alter @vbreakc[acmag] = 0
  alter @iinjc[acmag] = 1
  ac dec 10 1k 10G
  .include analysis_op.inc
  let ota = -i(vbreakc)
  let ti = (1 - ota)/ota
  let tv = {$voltageplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopdeg = 180/pi*cph(loop)
  meas ac crossing when loopdb=0 fall=1
  meas ac phase find loopdeg at=crossing
  let turns = 360*floor(loopdeg[0]/360 + 0.5)
  let margin = 180 + phase - turns
  if abs(loopdeg[0] - turns) > 20
    echo "Error: the loop gain is not negative feedback at 1 kHz"
  end
  set cm = "$&margin"
  alter @iinjc[acmag] = 0

  if $mode eq 1
    set dmfast = $dm
    set cmfast = $cm
  else
    set dmslow = $dm
    set cmslow = $cm
  end
end

let pm_fast_deg = $dmfast
let pm_cm_fast_deg = $cmfast
let pm_slow_deg = $dmslow
let pm_cm_slow_deg = $cmslow
print pm_fast_deg pm_cm_fast_deg pm_slow_deg pm_cm_slow_deg
.endc

.end
