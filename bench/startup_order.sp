* ==============================================================================================
* startup_order.sp: power-up in either supply order, a crossing
* ==============================================================================================
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

* one supply ramps 20 us after the other; each run 20 + 105 us, uic from 0 V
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
