* ==============================================================================================
* pair_match.sp: SCO-to-DCO mismatch of the drawn pair alone
* ==============================================================================================
.include spice/osc_pair.sp
.include spice/bias.sp
.include spice/pd.sp
.include spice/lshift.sp
.include bench/sensor.sp
.include bench/digital_load.sp

.param vs={vdd}
VDDA vdda 0 {vs}
VDDD vddd 0 {vddd}
* the bias's own output mismatch (0.2 % sigma) is in the figure: a little pessimistic
XBIAS vdda 0 irs ird bias
XWIS irs 0 cparasitic c=10f
XWID ird 0 cparasitic c=10f
VCODE vcode 0 0
RCODE vcode code 10k   $ CODE at 0: equal nominal loads
XDUT vdda 0 irs ird sens code sco_a clk_a osc_pair
XSEN sens vdda 0 sensor cs=0.75p   $ with the 0.25 pF pad: Cb
* the converter's loads on the pair's outputs: phase detector and level shifters
XPD  vdda 0 sco_a clk_a q qb pd
XLBS vdda vddd 0 q     bs  lshift
XLCK vdda vddd 0 clk_a clk lshift inv=1
XLSC vdda vddd 0 sco_a sco lshift
XDIG vddd 0 bs clk sco digital_load
XWSA sco_a 0 cparasitic c=15f
XWCA clk_a 0 cparasitic c=15f
* start: both stage-1 nodes held high, as start_open.sp
.ic v(sens)={vs} v(xdut.load)={vs}

.control
set wall0 = `date +%s`
save time v(vdda) v(sco_a) v(clk_a)
* the record: measure.OPEN_EDGES rising edges of each ring (the first left out, six cycles,
* one more); its first length from the period at tt plus two sigma (2.5 us; efficiency only)
let need = 1 + 6 + 1
let tstop = 1u + (need - 0.5) * 2.5u
let tlimit = 400u
set rings = ( v(sco_a) v(clk_a) )
.include bench/record.ctl
rusage time
set wr_singlescale
set wr_vecnames
wrdata match.txt v(sco_a) v(clk_a)
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
