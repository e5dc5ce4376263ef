* ==============================================================================
* cmfb.spice   Double-sampled switched-capacitor CMFB, two banks
* ==============================================================================

.subckt cmfb outp outn vcm vbp vcmfb p1 p1b p2 p2b vdd vss

* ----------------------------------------------------------------------------
* Sense capacitors
* ----------------------------------------------------------------------------
* Top plates face vcmfb, so the bottom-plate parasitic sits on the outputs
* and does not divide the sensed common mode.
xsensep   vcmfb        outp          cap_cmim w=9.95u l=9.95u
xsensen   vcmfb        outn          cap_cmim w=9.95u l=9.95u

* ----------------------------------------------------------------------------
* First bank, refreshed in p1, across the outputs in p2
* ----------------------------------------------------------------------------
xfirstp   first_gatep  first_outp    cap_cmim w=7u l=7u
xfirstn   first_gaten  first_outn    cap_cmim w=7u l=7u

* to the loop
xfopn     first_outp   p2   outp     vss  sg13_hv_nmos w=1u l=0.45u
xfopp     first_outp   p2b  outp     vdd  sg13_hv_pmos w=2u l=0.4u
xfonn     first_outn   p2   outn     vss  sg13_hv_nmos w=1u l=0.45u
xfonp     first_outn   p2b  outn     vdd  sg13_hv_pmos w=2u l=0.4u
xfgpn     first_gatep  p2   vcmfb    vss  sg13_hv_nmos w=1u l=0.45u
xfgpp     first_gatep  p2b  vcmfb    vdd  sg13_hv_pmos w=2u l=0.4u
xfgnn     first_gaten  p2   vcmfb    vss  sg13_hv_nmos w=1u l=0.45u
xfgnp     first_gaten  p2b  vcmfb    vdd  sg13_hv_pmos w=2u l=0.4u

* to the references
xfrpn     first_outp   p1   vcm      vss  sg13_hv_nmos w=1u l=0.45u
xfrpp     first_outp   p1b  vcm      vdd  sg13_hv_pmos w=2u l=0.4u
xfrnn     first_outn   p1   vcm      vss  sg13_hv_nmos w=1u l=0.45u
xfrnp     first_outn   p1b  vcm      vdd  sg13_hv_pmos w=2u l=0.4u
xfbpn     first_gatep  p1   vbp      vss  sg13_hv_nmos w=1u l=0.45u
xfbpp     first_gatep  p1b  vbp      vdd  sg13_hv_pmos w=2u l=0.4u
xfbnn     first_gaten  p1   vbp      vss  sg13_hv_nmos w=1u l=0.45u
xfbnp     first_gaten  p1b  vbp      vdd  sg13_hv_pmos w=2u l=0.4u

* ----------------------------------------------------------------------------
* Second bank, refreshed in p2, across the outputs in p1
* ----------------------------------------------------------------------------
xsecondp  second_gatep second_outp   cap_cmim w=7u l=7u
xsecondn  second_gaten second_outn   cap_cmim w=7u l=7u

* to the loop
xsopn     second_outp  p1   outp     vss  sg13_hv_nmos w=1u l=0.45u
xsopp     second_outp  p1b  outp     vdd  sg13_hv_pmos w=2u l=0.4u
xsonn     second_outn  p1   outn     vss  sg13_hv_nmos w=1u l=0.45u
xsonp     second_outn  p1b  outn     vdd  sg13_hv_pmos w=2u l=0.4u
xsgpn     second_gatep p1   vcmfb    vss  sg13_hv_nmos w=1u l=0.45u
xsgpp     second_gatep p1b  vcmfb    vdd  sg13_hv_pmos w=2u l=0.4u
xsgnn     second_gaten p1   vcmfb    vss  sg13_hv_nmos w=1u l=0.45u
xsgnp     second_gaten p1b  vcmfb    vdd  sg13_hv_pmos w=2u l=0.4u

* to the references
xsrpn     second_outp  p2   vcm      vss  sg13_hv_nmos w=1u l=0.45u
xsrpp     second_outp  p2b  vcm      vdd  sg13_hv_pmos w=2u l=0.4u
xsrnn     second_outn  p2   vcm      vss  sg13_hv_nmos w=1u l=0.45u
xsrnp     second_outn  p2b  vcm      vdd  sg13_hv_pmos w=2u l=0.4u
xsbpn     second_gatep p2   vbp      vss  sg13_hv_nmos w=1u l=0.45u
xsbpp     second_gatep p2b  vbp      vdd  sg13_hv_pmos w=2u l=0.4u
xsbnn     second_gaten p2   vbp      vss  sg13_hv_nmos w=1u l=0.45u
xsbnp     second_gaten p2b  vbp      vdd  sg13_hv_pmos w=2u l=0.4u

.ends cmfb
