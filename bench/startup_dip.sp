* startup_dip: the whole converter restarting after two supply dips (R2-8)
*
* As startup.sp: VDDA and VDDD ramp from 0 V to their corner values in 10 us, every node from
* 0 V (uic).  At 50 us the reference is up at every corner and X of its start-up branch is
* charged.  Then VDDA alone dips twice, each time falling in 1 us, staying 30 us and recovering
* by a 10 us ramp; VDDD stays up:
*   dip 1 to 0.25 V: the core's loop is nearly off at the bottom; without the dip latch the
*                    reference came back only after 101.6 us at slow_cold (at 0.35 V, the
*                    review's level, the core stays weakly alive and comes back by itself)
*   dip 2 to 0 V:    everything stops
* Each recovery ramp is followed by 105 us at the corner's supply (the second dip falls 105 us
* after the first recovery ramp starts), longer than the 100 us limit, so that a part which has
* not restarted by then shows as such.  startup_dip_post.py prints t_restart_us: the worse of the
* two times from the start of the recovery ramp until the bias block's supply current is within
* 10% of its final value (its mean over the last 10 us before the next dip or the end) and both
* rings' buffered outputs have made three full-swing cycles.  The post script takes the dip times
* from its own table and checks them against v(vdda).
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

VDDA vdda 0 pwl(0 0 10u {vdd} 50u {vdd} 51u 0.25 81u 0.25 91u {vdd}
+               186u {vdd} 187u 0 217u 0 227u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd})
Vbias vdda vb_bias 0
XDUT vb_bias vdda vdda vdda vddd 0 sens bs clk sco code code cdc_core
XSEN sens vdda 0 sensor cs=1.25p
XDIG vddd 0 bs clk sco digital_load

.control
set wall0 = `date +%s`
save time v(vdda) i(vbias) v(xdut.sco_a) v(xdut.clk_a)
tran 5n 322u 0 20n uic
rusage time
set wr_singlescale
set wr_vecnames
wrdata dip.txt v(vdda) i(vbias) v(xdut.sco_a) v(xdut.clk_a)
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
