* startup_order: power-up in either supply order (a crossing, outside CI: `make crossings`)
*
* As startup.sp (10 us ramps from 0 V, every node from 0 V, uic), but one supply ramps 20 us
* after the other: run 1 VDDA first, run 2 VDDD first.  Each run lasts 20 + 105 us.
* startup_order_post.py prints, for each order, the time from the start of the later ramp until
* the reference is within 10 % of its final value, both rings have made three full-swing cycles
* and the three 1.2 V outputs BS, CLK and SCO have made three full-swing cycles at VDDD levels
* (the level shifters came up in a working state), and t_order_us, the worse order.
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

.param ta=0 td=20u
VDDA vdda 0 pwl(0 0 {ta} 0 {ta+10u} {vdd})
VDDD vddd 0 pwl(0 0 {td} 0 {td+10u} {vddd})
Vbias vdda vb_bias 0
XDUT vb_bias vdda vdda vdda vddd 0 sens bs clk sco code code cdc_core
XSEN sens vdda 0 sensor cs=1.25p
XDIG vddd 0 bs clk sco digital_load

.control
set wall0 = `date +%s`
set wr_singlescale
set wr_vecnames
foreach k 0 1
  if $k = 0
    alterparam ta=0
    alterparam td=20u
    set order = adfirst
  else
    alterparam ta=20u
    alterparam td=0
    set order = ddfirst
  end
  reset
  save time v(vdda) v(vddd) i(vbias) v(xdut.sco_a) v(xdut.clk_a) v(bs) v(clk) v(sco)
  tran 5n 125u 0 20n uic
  rusage time
  wrdata order_{$order}.txt v(vdda) v(vddd) i(vbias) v(xdut.sco_a) v(xdut.clk_a) v(bs) v(clk) v(sco)
end
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
