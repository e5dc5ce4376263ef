* ==============================================================================
* ota.spice   Telescopic cascode OTA, fully differential, NMOS input
* ==============================================================================

.subckt ota inp inn outp outn vbn vbnc vbpc vcmfb vdd vss

* tail
xtail     tail   vbn   vss    vss  sg13_hv_nmos w=300u l=1.0u  ng=30  $ 40x the bias reference unit

* input pair
xinp      lowerp inp   tail   vss  sg13_hv_nmos w=180u l=0.5u  ng=18  $ gm/id near 15 fast
xinn      lowern inn   tail   vss  sg13_hv_nmos w=180u l=0.5u  ng=18

* nmos cascodes
xncascp   outp   vbnc  lowerp vss  sg13_hv_nmos w=200u l=1.0u  ng=20  $ long, sets the gain
xncascn   outn   vbnc  lowern vss  sg13_hv_nmos w=200u l=1.0u  ng=20

* pmos cascodes
xpcascp   outp   vbpc  upperp vdd  sg13_hv_pmos w=160u l=0.6u  ng=16
xpcascn   outn   vbpc  uppern vdd  sg13_hv_pmos w=160u l=0.6u  ng=16

* pmos loads
* Both load gates sit on vcmfb.  The cell has no fixed load bias, and the
* full load gm keeps the common-mode loop well above 25 dB.
xloadp    upperp vcmfb vdd    vdd  sg13_hv_pmos w=84u  l=0.6u  ng=12  $ gm/id near 6, low noise
xloadn    uppern vcmfb vdd    vdd  sg13_hv_pmos w=84u  l=0.6u  ng=12

* compensation
* The input-side hold switch (up to 1 kOhm) and the cascode node each cost
* phase near 200 MHz, so the crossover is pulled down with a differential
* load that leaves the common-mode loop alone.  Two halves, antiparallel,
* keep the bottom-plate parasitic equal on both outputs.
xcompp    outp   outn                  cap_cmim w=10.75u l=10.75u
xcompn    outn   outp                  cap_cmim w=10.75u l=10.75u

.ends ota
