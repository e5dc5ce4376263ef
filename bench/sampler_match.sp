* sampler_match.sp   Sampling capacitance and plate parasitics of both paths

* ==============================================================================
* sampler_match.sp   Capacitance match of the extracted sampler's paths
* ==============================================================================

.include ../spice/sampler.spice

.param vdd  = 3.3
.param top  = 1.1
.param out  = 1.4

xdut  sap san sbp sbn sump sumn voutp voutn vcmi p1 p1b p1e p2 p2b p2e vdd 0  sampler

* Every port is held by a source, so it is an AC ground unless it is driven. The top
* plates sit at vcmi and the bottom plates at the output common mode, as in a hold.
vdd    vdd    0  DC {vdd}
vsap   sap    0  DC {out}  AC 0
vsan   san    0  DC {out}  AC 0
vsbp   sbp    0  DC {out}  AC 0
vsbn   sbn    0  DC {out}  AC 0
vsump  sump   0  DC {top}  AC 0
vsumn  sumn   0  DC {top}  AC 0
vcmi   vcmi   0  DC {top}
voutp  voutp  0  DC {out}
voutn  voutn  0  DC {out}

* The switch gates are static bench sources. The output gates stay off. p1e and p2e are
* set below so that the measured path's summing-node switches are on, which puts its top
* plates on sump and sumn, and the other path's top plates on vcmi.
vp1    p1     0  DC 0
vp1b   p1b    0  DC {vdd}
vp2    p2     0  DC 0
vp2b   p2b    0  DC {vdd}
vp1e   p1e    0  DC 0
vp2e   p2e    0  DC 0

.csparam supply = {vdd}

.control
* The on-resistance of the summing-node switches is in series with the top plate, so the
* frequency is kept low enough that it takes under 1e-6 of the capacitance.
let omega = 2*pi*100e3
let gain = 1000

* ------------------------------------------------------------------------------
* Path A in its hold: p2e high
* ------------------------------------------------------------------------------

alter vp2e dc = supply
alter @vsump[acmag] = 1
ac lin 1 100k 100k
set a_top_p = $curplot
alter @vsump[acmag] = 0
alter @vsumn[acmag] = 1
ac lin 1 100k 100k
set a_top_n = $curplot
alter @vsumn[acmag] = 0
alter @vsap[acmag] = 1
ac lin 1 100k 100k
set a_bottom_p = $curplot
alter @vsap[acmag] = 0
alter @vsan[acmag] = 1
ac lin 1 100k 100k
set a_bottom_n = $curplot
alter @vsan[acmag] = 0

* ------------------------------------------------------------------------------
* Path B in its hold: p1e high
* ------------------------------------------------------------------------------

alter vp2e dc = 0
alter vp1e dc = supply
alter @vsump[acmag] = 1
ac lin 1 100k 100k
set b_top_p = $curplot
alter @vsump[acmag] = 0
alter @vsumn[acmag] = 1
ac lin 1 100k 100k
set b_top_n = $curplot
alter @vsumn[acmag] = 0
alter @vsbp[acmag] = 1
ac lin 1 100k 100k
set b_bottom_p = $curplot
alter @vsbp[acmag] = 0
alter @vsbn[acmag] = 1
ac lin 1 100k 100k
set b_bottom_n = $curplot

* ------------------------------------------------------------------------------
* Capacitances, fF
* ------------------------------------------------------------------------------

* Cs is the current into the held bottom plate when its top plate is driven. Each
* parasitic is the driven node's whole capacitance less Cs.
let cs_ap_ff = 1e15*imag({$a_top_p}.vsap#branch)/omega
let cs_an_ff = 1e15*imag({$a_top_n}.vsan#branch)/omega
let cs_bp_ff = 1e15*imag({$b_top_p}.vsbp#branch)/omega
let cs_bn_ff = 1e15*imag({$b_top_n}.vsbn#branch)/omega
let cp_top_ap_ff = -1e15*imag({$a_top_p}.vsump#branch)/omega - cs_ap_ff
let cp_top_an_ff = -1e15*imag({$a_top_n}.vsumn#branch)/omega - cs_an_ff
let cp_top_bp_ff = -1e15*imag({$b_top_p}.vsump#branch)/omega - cs_bp_ff
let cp_top_bn_ff = -1e15*imag({$b_top_n}.vsumn#branch)/omega - cs_bn_ff
let cp_bottom_ap_ff = -1e15*imag({$a_bottom_p}.vsap#branch)/omega - cs_ap_ff
let cp_bottom_an_ff = -1e15*imag({$a_bottom_n}.vsan#branch)/omega - cs_an_ff
let cp_bottom_bp_ff = -1e15*imag({$b_bottom_p}.vsbp#branch)/omega - cs_bp_ff
let cp_bottom_bn_ff = -1e15*imag({$b_bottom_n}.vsbn#branch)/omega - cs_bn_ff
print cs_ap_ff cs_an_ff cs_bp_ff cs_bn_ff
print cp_top_ap_ff cp_top_an_ff cp_top_bp_ff cp_top_bn_ff
print cp_bottom_ap_ff cp_bottom_an_ff cp_bottom_bp_ff cp_bottom_bn_ff

* ------------------------------------------------------------------------------
* Hold gain of each path, on the mean of its two sides
* ------------------------------------------------------------------------------

let cs_a = (cs_ap_ff + cs_an_ff)/2
let cs_b = (cs_bp_ff + cs_bn_ff)/2
let cp_a = (cp_top_ap_ff + cp_top_an_ff)/2
let cp_b = (cp_top_bp_ff + cp_top_bn_ff)/2
let gain_a = 1/(1 + (1 + cp_a/cs_a)/gain)
let gain_b = 1/(1 + (1 + cp_b/cs_b)/gain)
let gain_mismatch_pct = 100*abs(gain_a - gain_b)
let cs_mismatch_pct = 100*abs(cs_a - cs_b)/((cs_a + cs_b)/2)
print gain_mismatch_pct cs_mismatch_pct
.endc

.end
