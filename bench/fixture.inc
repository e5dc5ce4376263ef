* ==============================================================================
* fixture.inc   Source impedances and loads around the top cell
* ==============================================================================

* source impedances
rsigp  sigp      vinp  1k
rsign  sign      vinn  1k
rclk   clksource clk   100
vcmsrc vcmsource 0     1.4
rvcm   vcmsource vcm   1k

* reference current, drawn from vdd so that it counts in the supply power
iref   vdd       ibias 10u

* output loads
cloadp voutp     0     1p
cloadn voutn     0     1p
