* ==============================================================================================
* startup.sp: the whole converter from a 10 us supply ramp
* ==============================================================================================
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

* both supplies ramp from 0 V in 10 us; every node from 0 V (uic)
VDDA vdda 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd})
Vbias vdda vb_bias 0
XDUT vb_bias vdda vdda vdda vddd 0 sens bs clk sco code code cdc_core
XSEN sens vdda 0 sensor cs=1.25p
XDIG vddd 0 bs clk sco digital_load

.control
set wall0 = `date +%s`
save time v(vdda) i(vbias) v(xdut.sco_a) v(xdut.clk_a)
* 105 us, past the 100 us limit: a part that has not started shows as such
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
