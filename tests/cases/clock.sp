* clock.sp   clock and held output with known crossings, for the measurement tests
* 10 MHz clock, 45 % duty at mid level (crossings at 10.5, 55.5, 110.5 and 155.5 ns),
* output stepping by 10 mV 0.1 ns after each crossing
vclk clk 0 PULSE(0 3 10n 1n 1n 44n 100n)
vout out 0 PWL(0 0 10.5n 0 10.6n 0.01 55.5n 0.01 55.6n 0.02 110.5n 0.02 110.6n 0.03 155.5n 0.03 155.6n 0.04)
.control
tran 0.1n 200n
write clock.raw v(clk) v(out)
set filetype=ascii
write clock_ascii.raw v(clk) v(out)
.endc
.end
