* ota_loop.sp   Hold-loop gain of the OTA with its hold-phase load, fast mode

* ==============================================================================
* ota_loop.sp   Hold-loop gain of the OTA alone, fast mode
* ==============================================================================

.include ../spice/ota.spice
.include ../spice/bias.spice

.param vdd = 3.3

* supply, bias in fast mode
vdd      vdd      0        DC {vdd}
iref     vdd      ibias    10u
xbias    ibias vdd vbn vbnc vbpc vbp vcmi vdd 0 bias

xota     sump_ota sumn_ota outp outn vbn vbnc vbpc vcmfb vdd 0 ota

* The loop is broken at the OTA inputs: a series voltage source and a shunt current
* source give the return ratio by Middlebrook's double injection.
vbreakp  sump_ota sump     DC 0 AC 0
vbreakn  sumn_ota sumn     DC 0 AC 0
iinjp    0        sump     DC 0 AC 0
iinjn    0        sumn     DC 0 AC 0

* ------------------------------------------------------------------------------
* Hold-phase load, each side
* ------------------------------------------------------------------------------

* summing-node switch, held on
xsump    topp  vdd  sump  0  sg13_hv_nmos  w=12u  l=0.45u  ng=2
xsumn    topn  vdd  sumn  0  sg13_hv_nmos  w=12u  l=0.45u  ng=2

* sampling capacitor, four units, top plate on the OTA side
xcsp1    topp  outp  cap_cmim  w=12.86u  l=12.86u
xcsp2    topp  outp  cap_cmim  w=12.86u  l=12.86u
xcsp3    topp  outp  cap_cmim  w=12.86u  l=12.86u
xcsp4    topp  outp  cap_cmim  w=12.86u  l=12.86u
xcsn1    topn  outn  cap_cmim  w=12.86u  l=12.86u
xcsn2    topn  outn  cap_cmim  w=12.86u  l=12.86u
xcsn3    topn  outn  cap_cmim  w=12.86u  l=12.86u
xcsn4    topn  outn  cap_cmim  w=12.86u  l=12.86u

* output load and CMFB sense capacitor
cloadp   outp   0     1p
cloadn   outn   0     1p
xsensep  vcmfb  outp  cap_cmim  w=9.95u  l=9.95u
xsensen  vcmfb  outn  cap_cmim  w=9.95u  l=9.95u

* ------------------------------------------------------------------------------
* Operating-point fixtures
* ------------------------------------------------------------------------------

* Charge held on each Cs: a source and a 1 GH inductor across its plates, a short at DC
* and open from 1 kHz up. Its value is set below to put the summing nodes at vcmi.
vheldp   heldp  outp  DC -0.25
lheldp   heldp  topp  1G
vheldn   heldn  outn  DC -0.25
lheldn   heldn  topn  1G

* Settled CMFB output: the load-gate voltage, searched below for a 1.40 V output common
* mode. It is an AC ground, as the CMFB node is for a differential signal.
vcmfbsrc vcmfb  0     DC 2.4

.csparam supply = {vdd}

.control
* Every operating point of the drawn cell costs seconds, so the load-gate voltage is found
* by two DC sweeps, which start each point from the last, instead of by repeated op.
* The first runs before the held charge is known and only brackets the answer.
let lowend = supply - 1.6
let highend = supply - 0.4
dc vcmfbsrc $&lowend $&highend 0.02
let outcm = (v(outp) + v(outn))/2
meas dc coarse when outcm=1.4 cross=1
let shift = v(vcmi)[0] - 1.4
alter vheldp dc = shift
alter vheldn dc = shift

* fine sweep
let lowend = coarse - 0.04
let highend = coarse + 0.04
dc vcmfbsrc $&lowend $&highend 0.001
let outcm = (v(outp) + v(outn))/2
meas dc gate when outcm=1.4 cross=1
alter vcmfbsrc dc = gate

* operating point of the hold
op
let out_cm_v = (v(outp) + v(outn))/2
let sum_cm_v = (v(sump) + v(sumn))/2
let vcmfb_v = v(vcmfb)
let vcmi_v = v(vcmi)
print out_cm_v sum_cm_v vcmfb_v vcmi_v

* voltage injection
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = -0.5
ac dec 20 1k 10G
let tv = -(v(sump) - v(sumn))/(v(sump_ota) - v(sumn_ota))
set voltageplot = $curplot
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0

* current injection
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 1k 10G
let ota = -(i(vbreakp) - i(vbreakn))
let ti = (2 - ota)/ota
let tv = {$voltageplot}.tv

* return ratio, phase margin against the nearest whole turn of the 1 kHz phase
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
meas ac crossing when loopdb=0 fall=1
meas ac phase find loopdeg at=crossing
let turns = 360*floor(loopdeg[0]/360 + 0.5)
if abs(loopdeg[0] - turns) > 20
  echo "Error: the loop gain is not negative feedback at 1 kHz"
end
let pm_deg = 180 + phase - turns
let dc_gain_db = loopdb[0]
let crossover_mhz = crossing/1e6
print pm_deg dc_gain_db crossover_mhz
.endc

.end
