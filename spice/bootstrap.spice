* ==============================================================================
* bootstrap.spice   Bootstrapped input switch with precharged boost capacitor
* ==============================================================================

.subckt bootstrap in out on onb vdd vss

* ------------------------------------------------------------------------------
* Isolated p-wells
* ------------------------------------------------------------------------------
* The main switch and the tracking device sit in an isolated p-well tied to
* lower, which is the input while on and vss while off, so their gates stay
* within the boost (about 0.75 vdd) of their bulk, and the main switch has no
* body effect. The box's n-well rides on boost, which never falls below lower:
* on vdd it was forward biased at power-up, when the input sits above the
* rising supply. The upper discharge device has a well of its own on middle,
* because middle is pulled to vss before lower and forward biased a shared
* well by 0.9 V.
xbox       lower    boost    vss      isolbox       w=12.8u l=14.4u
xshbox     middle   vdd      vss      isolbox       w=12.8u l=7u

* Main switch, 24 um as four instances so that each draws its own length
* mismatch. One 14 um device gave 2.3 ps of path skew per sigma.
xswitch1   in       gate     out      lower   sg13_hv_nmos  w=6u    l=0.45u
xswitch2   in       gate     out      lower   sg13_hv_nmos  w=6u    l=0.45u
xswitch3   in       gate     out      lower   sg13_hv_nmos  w=6u    l=0.45u
xswitch4   in       gate     out      lower   sg13_hv_nmos  w=6u    l=0.45u

* boost capacitor, top plate on the boosted node
xboost     boost    lower    cap_cmim  w=16.28u  l=16.28u

* ------------------------------------------------------------------------------
* Precharge while off
* ------------------------------------------------------------------------------
xground    lower    clamp    vss      vss     sg13_hv_nmos  w=8u    l=0.45u
xcharge    vdd      gate     boost    well    sg13_hv_pmos  w=4u    l=0.4u

* The n-well of the precharge and pass devices sits at vdd while off and at
* boost while on. On boost alone it fell 0.6 V below the precharge device's
* source at vdd when lower was grounded.
xwellv     well     gate     vdd      well    sg13_hv_pmos  w=1u    l=0.4u
xwellb     well     control  boost    well    sg13_hv_pmos  w=4u    l=0.4u

* clamp = not (middle and on). It holds lower at vss until the gate has risen
* past the tracking device's threshold, which middle follows up to vdd less a
* threshold, and grounds lower as soon as on falls, before the gate is
* discharged. A clamp on a fixed delay after on let the input and vss fight
* through the tracking device for 3 ns, and a clamp that waited for middle to
* fall left the well on lower while the open switch kicked out below it.
xclampp    clamp    middle   vdd      vdd     sg13_hv_pmos  w=1u    l=0.4u
xclampoff  clamp    on       vdd      vdd     sg13_hv_pmos  w=1u    l=0.4u
xclampn    clamp    middle   cstack   vss     sg13_hv_nmos  w=12u   l=0.45u   $ low trip
xclampon   cstack   on       vss      vss     sg13_hv_nmos  w=12u   l=0.45u

* ------------------------------------------------------------------------------
* Boost onto the gate while on
* ------------------------------------------------------------------------------
xtrack     in       gate     lower    lower   sg13_hv_nmos  w=4u    l=0.45u
xpass      gate     control  boost    well    sg13_hv_pmos  w=1.5u  l=0.4u    $ slows turn-on, input kick
xrelease   control  on       vdd      vdd     sg13_hv_pmos  w=1u    l=0.4u
xengage    control  on       lower    vss     sg13_hv_nmos  w=0.5u  l=2u

* gate discharge, stacked because gate reaches the input plus the boost
xshield    gate     vdd      middle   middle  sg13_hv_nmos  w=6u    l=0.45u
xdischarge middle   onb      vss      vss     sg13_hv_nmos  w=3u    l=0.45u   $ gate falls after lower

.ends bootstrap
