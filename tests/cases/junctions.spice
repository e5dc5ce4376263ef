* junctions.spice   cell with an isolated well, for the junction tests
.subckt boxed in out gate well vdd vss
xsw   in   gate  out   well  sg13_hv_nmos  w=2u  l=0.45u
xup   out  gate  vdd   vdd   sg13_hv_pmos  w=2u  l=0.4u
xbox  well vdd   vss   isolbox  w=8u  l=10u
.ends

.subckt top vdd vss a b
xcell a b g w vdd vss boxed
.ends
