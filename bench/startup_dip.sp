* ==============================================================================================
* startup_dip.sp: the whole converter restarting after supply dips (R2-8)
* ==============================================================================================
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

* up by 50 us at every corner (X charged); VDDA alone dips twice, 1 us fall, 30 us low, 10 us ramp:
*   to 0.25 V: without the dip latch the reference came back only after 101.6 us at slow_cold
*              (at the review's 0.35 V the core stays weakly alive and recovers by itself)
*   to 0 V:    everything stops
* 105 us after each recovery ramp's start, past the 100 us limit; startup_dip_post.py's DIPS
* holds the same times and checks them against v(vdda)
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
