* stress.sp   known node voltages for the stress measurement tests
* xone.mid peaks at 4.5 V at 150 ns (xone.xlow: 4.5 V source to bulk), then both cells rest:
* after 200 ns xone.xhigh sees 2.5 V (vdd to mid) and xtwo.xhigh 2 V (vdd to mid)
vdd vdd 0 3
vin inp 0 1
vout out 0 2
vmidone xdut.xone.mid 0 PWL(0 0 100n 0 150n 4.5 200n 0.5 300n 0.5)
vmidtwo xdut.xtwo.mid 0 PWL(0 0 100n 0 150n 1 300n 1)
.control
tran 1n 300n
write stress.raw v(vdd) v(inp) v(out) v(xdut.xone.mid) v(xdut.xtwo.mid)
.endc
.end
