* model.sp   Model fit record and spectrum record in one session

* ==============================================================================
* model.sp   Model fit record and spectrum record in one session
* ==============================================================================

.include ../spice/cestwopathhold.spice
.include fixture.inc

xdut vdd 0 vinp vinn voutp voutn clk speed ibias vcm cestwopathhold

.param fast   = 1
.param record = 1
.param tper   = 'fast ? 50n : 400n'
.param step   = 2n
.param edge   = 0.375n
.param lead   = 'fast ? 0.4u : 3u'
.param fitend = 'lead + 18*tper'
.param window = 'tper/10'
.param tstop  = 'lead + 65*tper'

* Fit record: a staircase of 40 shuffled levels, one for each held sample and
* changing 6 ns after each clock crossing, plus the spectrum tone at a quarter
* of full scale, so that gain, cubic term and residue come from settled levels
* and the sampling instant from the tone's slope. Spectrum record: the tone
* alone at -1 dBFS.
.param fin    = '15*2/(128*tper)'
.param half   = 0.125
.param stair  = 1
.param first  = 'tper/4 + edge/2'
.param s0     = 'first + 7*tper + 6n'
.param h      = 'tper/2'
.param ramp   = 1n

* supply ramped from zero, so that no operating point is needed; speed and clock
vdd    vdd       0 PWL(0 0 100n {vdd})
vspeed speed     0 {fast*vdd}
vclk   clksource 0 PULSE(0 {vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper})

* input, each side carrying half of the staircase and half of the tone
vcmin  common 0     1.4
estairp sigp  tonep stair 0 {0.5*stair}
vhalfp  tonep common SIN(0 {half} {fin})
estairn tonen sign  stair 0 {0.5*stair}
vhalfn  common tonen SIN(0 {half} {fin})

* differential levels, V
vstair stair 0 PWL(0 0.1410
+ {s0+1*h} 0.1410 {s0+1*h+ramp} -0.1154 {s0+2*h} -0.1154 {s0+2*h+ramp} 0.1923 {s0+3*h} 0.1923 {s0+3*h+ramp} -0.2436
+ {s0+4*h} -0.2436 {s0+4*h+ramp} -0.1667 {s0+5*h} -0.1667 {s0+5*h+ramp} 0.5000 {s0+6*h} 0.5000 {s0+6*h+ramp} 0.1154
+ {s0+7*h} 0.1154 {s0+7*h+ramp} 0.2949 {s0+8*h} 0.2949 {s0+8*h+ramp} -0.1923 {s0+9*h} -0.1923 {s0+9*h+ramp} -0.0128
+ {s0+10*h} -0.0128 {s0+10*h+ramp} 0.2692 {s0+11*h} 0.2692 {s0+11*h+ramp} -0.3205 {s0+12*h} -0.3205 {s0+12*h+ramp} 0.0385
+ {s0+13*h} 0.0385 {s0+13*h+ramp} -0.1410 {s0+14*h} -0.1410 {s0+14*h+ramp} -0.0897 {s0+15*h} -0.0897 {s0+15*h+ramp} 0.3205
+ {s0+16*h} 0.3205 {s0+16*h+ramp} -0.2949 {s0+17*h} -0.2949 {s0+17*h+ramp} 0.2436 {s0+18*h} 0.2436 {s0+18*h+ramp} 0.0641
+ {s0+19*h} 0.0641 {s0+19*h+ramp} -0.3718 {s0+20*h} -0.3718 {s0+20*h+ramp} 0.4744 {s0+21*h} 0.4744 {s0+21*h+ramp} -0.2179
+ {s0+22*h} -0.2179 {s0+22*h+ramp} -0.0641 {s0+23*h} -0.0641 {s0+23*h+ramp} -0.5000 {s0+24*h} -0.5000 {s0+24*h+ramp} -0.4744
+ {s0+25*h} -0.4744 {s0+25*h+ramp} 0.4231 {s0+26*h} 0.4231 {s0+26*h+ramp} 0.0897 {s0+27*h} 0.0897 {s0+27*h+ramp} -0.4231
+ {s0+28*h} -0.4231 {s0+28*h+ramp} 0.2179 {s0+29*h} 0.2179 {s0+29*h+ramp} -0.2692 {s0+30*h} -0.2692 {s0+30*h+ramp} -0.3974
+ {s0+31*h} -0.3974 {s0+31*h+ramp} 0.3718 {s0+32*h} 0.3718 {s0+32*h+ramp} 0.3974 {s0+33*h} 0.3974 {s0+33*h+ramp} 0.3462
+ {s0+34*h} 0.3462 {s0+34*h+ramp} -0.0385 {s0+35*h} -0.0385 {s0+35*h+ramp} -0.3462 {s0+36*h} -0.3462 {s0+36*h+ramp} 0.0128
+ {s0+37*h} 0.0128 {s0+37*h+ramp} 0.4487 {s0+38*h} 0.4487 {s0+38*h+ramp} 0.1667 {s0+39*h} 0.1667 {s0+39*h+ramp} -0.4487)

.save v(clk) v(voutp) v(voutn) v(sigp) v(sign) v(stair)
.csparam fast = {fast}
.csparam record = {record}
.csparam lead = {lead}
.csparam fitend = {fitend}
.csparam tstop = {tstop}
.csparam step = {step}
.csparam window = {window}
.csparam fin = {fin}
.csparam half = {half}

* The spectrum record reuses this session after alterparam and reset, so that
* its mismatch draws are exactly those of the fit record.
.control
tran 0.05n $&fitend 0 $&step uic
write fit.raw
let amplitude = 2*half
echo "lead $&lead" > post.txt
echo "window $&window" >> post.txt
echo "tone1_amplitude $&amplitude" >> post.txt
echo "tone1_frequency $&fin" >> post.txt
echo "tone1_phase 0" >> post.txt
if record
  alterparam stair = 0
  alterparam half = 0.35650038
  reset
  tran 0.05n $&tstop 0 $&step uic
  write spectrum.raw
end
.endc

.end
