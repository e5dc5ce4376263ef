* ==============================================================================
* sampler.spice   Sampling capacitors and switches of both paths
* ==============================================================================

.subckt sampler sap san sbp sbn sump sumn voutp voutn vcmi p1 p1b p1e p2 p2b p2e vdd vss

* The summing-node hold switches run on the early phases (p2e for A, p1e for B),
* so sump and sumn are frozen before the output gates open. On p2 and p1 the
* output gates' charge kick reached the summing nodes and was handed to the
* next path as a 1.2 % gain error that depends on the previous sample.
*
* Each top-plate switch is four instances because the length mismatch is one
* draw per instance. As one 40 um device it gave 2.5 ps of skew per sigma.
*
* Each summing-node switch is four 2 um instances. As one 12 um device its
* charge, which partly reaches the other path through the summing node, set
* most of the offset difference between the paths, and 1 mV of that puts the
* fs/2 tone at -60 dBc.

*-------------------------------------------------------------------------------
* path A, plus side
*-------------------------------------------------------------------------------

* sampling capacitor, four units
xcsap1    topap  sap    cap_cmim  w=12.86u  l=12.86u
xcsap2    topap  sap    cap_cmim  w=12.86u  l=12.86u
xcsap3    topap  sap    cap_cmim  w=12.86u  l=12.86u
xcsap4    topap  sap    cap_cmim  w=12.86u  l=12.86u

* top-plate switch, samples on its falling edge, four separate draws
xtopap1   topap  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopap2   topap  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopap3   topap  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopap4   topap  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u

* hold switches
xsumap1   topap  p2e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumap2   topap  p2e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumap3   topap  p2e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumap4   topap  p2e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xoutnap   sap    p2     voutp  vss  sg13_hv_nmos  w=40u  l=0.45u  ng=4
xoutpap   sap    p2b    voutp  vdd  sg13_hv_pmos  w=70u  l=0.4u   ng=7

*-------------------------------------------------------------------------------
* path A, minus side
*-------------------------------------------------------------------------------

* sampling capacitor, four units
xcsan1    topan  san    cap_cmim  w=12.86u  l=12.86u
xcsan2    topan  san    cap_cmim  w=12.86u  l=12.86u
xcsan3    topan  san    cap_cmim  w=12.86u  l=12.86u
xcsan4    topan  san    cap_cmim  w=12.86u  l=12.86u

* top-plate switch, samples on its falling edge, four separate draws
xtopan1   topan  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopan2   topan  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopan3   topan  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopan4   topan  p1e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u

* hold switches
xsuman1   topan  p2e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xsuman2   topan  p2e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xsuman3   topan  p2e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xsuman4   topan  p2e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xoutnan   san    p2     voutn  vss  sg13_hv_nmos  w=40u  l=0.45u  ng=4
xoutpan   san    p2b    voutn  vdd  sg13_hv_pmos  w=70u  l=0.4u   ng=7

*-------------------------------------------------------------------------------
* path B, plus side
*-------------------------------------------------------------------------------

* sampling capacitor, four units
xcsbp1    topbp  sbp    cap_cmim  w=12.86u  l=12.86u
xcsbp2    topbp  sbp    cap_cmim  w=12.86u  l=12.86u
xcsbp3    topbp  sbp    cap_cmim  w=12.86u  l=12.86u
xcsbp4    topbp  sbp    cap_cmim  w=12.86u  l=12.86u

* top-plate switch, samples on its falling edge, four separate draws
xtopbp1   topbp  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopbp2   topbp  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopbp3   topbp  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopbp4   topbp  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u

* hold switches
xsumbp1   topbp  p1e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumbp2   topbp  p1e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumbp3   topbp  p1e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumbp4   topbp  p1e    sump   vss  sg13_hv_nmos  w=2u  l=0.45u
xoutnbp   sbp    p1     voutp  vss  sg13_hv_nmos  w=40u  l=0.45u  ng=4
xoutpbp   sbp    p1b    voutp  vdd  sg13_hv_pmos  w=70u  l=0.4u   ng=7

*-------------------------------------------------------------------------------
* path B, minus side
*-------------------------------------------------------------------------------

* sampling capacitor, four units
xcsbn1    topbn  sbn    cap_cmim  w=12.86u  l=12.86u
xcsbn2    topbn  sbn    cap_cmim  w=12.86u  l=12.86u
xcsbn3    topbn  sbn    cap_cmim  w=12.86u  l=12.86u
xcsbn4    topbn  sbn    cap_cmim  w=12.86u  l=12.86u

* top-plate switch, samples on its falling edge, four separate draws
xtopbn1   topbn  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopbn2   topbn  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopbn3   topbn  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u
xtopbn4   topbn  p2e    vcmi   vss  sg13_hv_nmos  w=10u  l=0.45u

* hold switches
xsumbn1   topbn  p1e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumbn2   topbn  p1e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumbn3   topbn  p1e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xsumbn4   topbn  p1e    sumn   vss  sg13_hv_nmos  w=2u  l=0.45u
xoutnbn   sbn    p1     voutn  vss  sg13_hv_nmos  w=40u  l=0.45u  ng=4
xoutpbn   sbn    p1b    voutn  vdd  sg13_hv_pmos  w=70u  l=0.4u   ng=7

.ends sampler
