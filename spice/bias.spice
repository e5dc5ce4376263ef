* ==============================================================================
* bias.spice   OTA bias, speed-select mirror, vcmi and vbp replicas
* ==============================================================================

.subckt bias ibias speed vbn vbnc vbpc vbp vcmi vdd vss

* ----------------------------------------------------------------------------
* Speed select
* ----------------------------------------------------------------------------
xspdn     slow    speed   vss     vss  sg13_hv_nmos w=1u    l=0.45u
xspdp     slow    speed   vdd     vdd  sg13_hv_pmos w=2u    l=0.4u

* Seven extra reference units join the diode when slow, so vbn drops and
* every sink gated by vbn alone runs 8 times lower.  Sinks that also carry
* seven units on extra keep their current in both modes.
xextpass  extra   slow    ibias   vss  sg13_hv_nmos w=2u    l=0.45u
xextoff   extra   speed   vss     vss  sg13_hv_nmos w=2u    l=0.45u

* ----------------------------------------------------------------------------
* Reference diode and vbn
* ----------------------------------------------------------------------------
xref      ibias   ibias   vss     vss  sg13_hv_nmos w=7u    l=1u          $ unit, 10 uA fast
xrefext   ibias   extra   vss     vss  sg13_hv_nmos w=49u   l=1u   ng=7
xvbnres   ibias   vbn     vss          rppd w=0.5u l=10u             $ isolates the pin from the tail gate

* ----------------------------------------------------------------------------
* Fixed-current pmos reference
* ----------------------------------------------------------------------------
xprefd    vpref   vpref   vdd     vdd  sg13_hv_pmos w=4u    l=2u
xprefs    vpref   vbn     vss     vss  sg13_hv_nmos w=1.75u l=1u
xprefx    vpref   extra   vss     vss  sg13_hv_nmos w=12.25u l=1u  ng=7

* ----------------------------------------------------------------------------
* NMOS cascode bias, self-cascode
* ----------------------------------------------------------------------------
xbncsrc   vbnc    vpref   vdd     vdd  sg13_hv_pmos w=4u    l=2u
xbnctop   vbnc    vbnc    nshift  vss  sg13_hv_nmos w=2.5u  l=1u          $ cascode density, fast
xbncbot   nshift  vbnc    vss     vss  sg13_hv_nmos w=0.5u  l=5u          $ triode, puts lowerp near 0.6 V

* ----------------------------------------------------------------------------
* PMOS cascode bias, self-cascode
* ----------------------------------------------------------------------------
xbpctop   vbpc    vbpc    pshift  vdd  sg13_hv_pmos w=2u    l=0.6u        $ cascode density, fast
xbpcbot   pshift  vbpc    vdd     vdd  sg13_hv_pmos w=1u    l=2u          $ triode, load Vds near 0.35 V
xbpcs     vbpc    vbn     vss     vss  sg13_hv_nmos w=1.75u l=1u
xbpcx     vbpc    extra   vss     vss  sg13_hv_nmos w=12.25u l=1u  ng=7

* ----------------------------------------------------------------------------
* vbp, half-circuit replica at 1/20
* ----------------------------------------------------------------------------
xrepload  repupper vbp    vdd     vdd  sg13_hv_pmos w=4.2u  l=0.6u
xrepcasp  vbp     vbpc    repupper vdd sg13_hv_pmos w=8u    l=0.6u
xrepcasn  vbp     vbnc    replower vss sg13_hv_nmos w=10u   l=1u
xreptail  replower vbn    vss     vss  sg13_hv_nmos w=7.5u  l=1u
xcvbp     vdd     vbp             cap_cmim w=25u l=25u          $ 0.94 pF against the Cref refresh

* ----------------------------------------------------------------------------
* vcmi: input replica over a level shift, buffered by a follower
* ----------------------------------------------------------------------------
* Level shift, a strong-inversion diode less a weak-inversion follower.
* Most of the diode current follows the mode, so vcmi drops about 0.1 V
* when slow and the tail keeps the same margin.
xlvsrc    knee    vpref   vdd     vdd  sg13_hv_pmos w=2u    l=2u
xlvmode   knee    vbp     vdd     vdd  sg13_hv_pmos w=0.53u l=0.6u
xlevel    knee    knee    vss     vss  sg13_hv_nmos w=1u    l=3u          $ strong inversion, overdrive rises hot
xlvfol    vdd     knee    shift   vss  sg13_hv_nmos w=20u   l=1u   ng=2
xlvsink   shift   vbn     vss     vss  sg13_hv_nmos w=7u    l=1u

* input replica and follower replica, 5 uA fast
xcmsrc    stack   vbp     vdd     vdd  sg13_hv_pmos w=2.1u  l=0.6u
xcmfol    stack   stack   copy    vss  sg13_hv_nmos w=5u    l=1u          $ output follower density
xcminp    copy    copy    shift   vss  sg13_hv_nmos w=4.5u  l=0.5u        $ input pair density

* Output follower, 60 uA fast.  The top-plate switches kick vcmi up by
* about 0.2 V as they turn on, and only the sink pulls it back, so the sink
* current sets the recovery time.
xvcmifol  vdd     stack   vcmi    vss  sg13_hv_nmos w=60u   l=1u   ng=6
xvcmisink vcmi    vbn     vss     vss  sg13_hv_nmos w=42u   l=1u   ng=6
xcvcmi    vcmi    vss             cap_cmim w=36.5u l=36.5u      $ 2.0 pF

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_vcmi          vcmi          vss  30f
cw_vbn           vbn           vss  20f
cw_vbnc          vbnc          vss  20f
cw_vbpc          vbpc          vss  20f
cw_vbp           vbp           vss  20f

.ends bias
