* startup: the whole converter from a 10 us supply ramp from zero (uic, no operating point)
*
* VDDA and VDDD ramp together from 0 V to their corner values in 10 us; every node starts at
* 0 V.  The run lasts 105 us, longer than the 100 us limit, so that a reference or a ring that
* has not started by then shows as such.  startup_post.py prints t_start_us: the time from the
* start of the ramp until the bias block's supply current (the reference and its two mirrored
* outputs) is within 10% of its final value (its mean over the last 10 us) and both rings'
* buffered outputs have made three full-swing cycles (10% to 90% of VDDA and back).
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

VDDA vdda 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd})
Vbias vdda vb_bias 0
XDUT vb_bias vdda vdda vdda vddd 0 sens bs clk sco code code cdc_core
XSEN sens vdda 0 sensor cs=1.25p
XDIG vddd 0 bs clk sco digital_load

.control
set wall0 = `date +%s`
save time v(vdda) i(vbias) v(xdut.sco_a) v(xdut.clk_a)
tran 5n 105u 0 20n uic
rusage time
set wr_singlescale
set wr_vecnames
wrdata start.txt v(vdda) i(vbias) v(xdut.sco_a) v(xdut.clk_a)
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
