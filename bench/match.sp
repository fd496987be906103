* match: SCO-to-DCO frequency mismatch with equal nominal loads, one seeded sample a run
*
* cdc_core with the loop open (CODE held at 0 through 10 kohm), so the DCO's stage 1 carries Cb
* and the off Cr; the sensor bench model at 0.75 pF, so that sensor plus the 0.25 pF pad
* estimate equal Cb (1.00 pF), and both loaded nodes carry the same ESD pair and off-switch
* replica.  signoff runs it once per seeded mismatch sample; each run starts from a defined
* state, both rings alike (start_open.sp), one transient until both rings have made
* measure.OPEN_EDGES rising edges (record.ctl).  match_post.py prints mismatch_pct = (f_sco - f_dco)/f_dco
* in % from the mean periods over six cycles after the first (measure.open_period); the row takes its
* sigma over the samples.  The nominal offset
* of the two loads (sensor and pad against the MIM array) moves the mean of the samples, not
* their sigma.
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

.param vs={vdd}
VDDA vdda 0 {vs}
VDDD vddd 0 {vddd}
VCODE vcode 0 0
RCODE vcode code 10k
XDUT vdda vdda vdda vdda vddd 0 sens bs clk sco q code cdc_core
XSEN sens vdda 0 sensor cs=0.75p
XDIG vddd 0 bs clk sco digital_load
.include start_open.sp

.control
set wall0 = `date +%s`
save time v(vdda) v(xdut.sco_a) v(xdut.clk_a)
* the record: measure.OPEN_EDGES rising edges of each ring (the first left out, six cycles,
* one more); its first length from the period at tt plus two sigma (2.6 us; efficiency only)
let need = 1 + 6 + 1
let tstop = 1u + (need - 0.5) * 2.6u
let tlimit = 400u
set rings = ( v(xdut.sco_a) v(xdut.clk_a) )
.include record.ctl
rusage time
set wr_singlescale
set wr_vecnames
wrdata match.txt v(xdut.sco_a) v(xdut.clk_a)
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
