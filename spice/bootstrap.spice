* ==============================================================================
* bootstrap.spice   Bootstrapped input switch with precharged boost capacitor
* ==============================================================================

.subckt bootstrap in out on onb vdd vss

* Main switch, 24 um as four instances so that each draws its own length
* mismatch. One 14 um device gave 2.3 ps of path skew per sigma.
xswitch1   in       gate     out      vss     sg13_hv_nmos  w=6u    l=0.45u
xswitch2   in       gate     out      vss     sg13_hv_nmos  w=6u    l=0.45u
xswitch3   in       gate     out      vss     sg13_hv_nmos  w=6u    l=0.45u
xswitch4   in       gate     out      vss     sg13_hv_nmos  w=6u    l=0.45u

* boost capacitor, top plate on the boosted node
xboost     boost    lower    cap_cmim  w=16.28u  l=16.28u

* precharge while off
xground    lower    clamp    vss      vss     sg13_hv_nmos  w=20u   l=0.45u  ng=2
xcharge    vdd      gate     boost    boost   sg13_hv_pmos  w=4u    l=0.4u

* Hold lower at vss until the boost charge has reached the gate. Released
* together with onb, lower dipped 0.5 V below vss and xengage saw vdd + 0.5 V.
xclampp    clamp    on       vdd      vdd     sg13_hv_pmos  w=2u    l=0.4u
xclampn    clamp    on       vss      vss     sg13_hv_nmos  w=0.5u  l=2u

* boost onto the gate while on
xtrack     in       gate     lower    vss     sg13_hv_nmos  w=4u    l=0.45u
xpass      gate     control  boost    boost   sg13_hv_pmos  w=4u    l=0.4u
xrelease   control  on       vdd      vdd     sg13_hv_pmos  w=1u    l=0.4u
xengage    control  on       lower    vss     sg13_hv_nmos  w=0.5u  l=2u

* gate discharge, stacked because gate reaches in + 0.8 vdd
xshield    gate     vdd      middle   vss     sg13_hv_nmos  w=6u    l=0.45u
xdischarge middle   onb      vss      vss     sg13_hv_nmos  w=6u    l=0.45u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_gate          gate          vss  5f
cw_boost         boost         vss  5f
cw_lower         lower         vss  5f

.ends bootstrap
