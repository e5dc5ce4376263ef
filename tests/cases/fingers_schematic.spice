* fingers_schematic.spice   schematic of a small cell, for the finger merge tests
.subckt pair a b out vdd vss
xone   out  a    tail  vss   sg13_hv_nmos  w=4u  l=0.5u  ng=4   $ one device, four fingers
xtwo1  out  b    tail  vss   sg13_hv_nmos  w=2u  l=0.5u         ; two instances
xtwo2  out  b    tail  vss   sg13_hv_nmos  w=2u  l=0.5u
xload  out  out  vdd   vdd   sg13_hv_pmos  w=3u  l=1u    ng=3
xtail  tail vss  vss   tail  sg13_hv_nmos  w=1u  l=1u
xbox   tail vdd  vss   isolbox  w=8u  l=10u
.ends pair
