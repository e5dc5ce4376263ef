* stress.spice   two-cell netlist with known device terminals, for the measurement tests
.subckt pair a b c vdd vss
xlow  a  c  mid vss sg13_hv_nmos w=1u l=0.45u
xhigh mid b vdd vdd sg13_hv_pmos w=1u l=0.4u
xhold mid b cap_cmim w=5u l=5u
.ends

.subckt top vdd vss inp out
xone inp out inp vdd vss pair
xtwo out inp out vdd vss pair
xoff inp out inp vdd vss pair
xshort inp out pair
.ends
