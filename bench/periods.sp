* periods: open-loop SCO at three loads and DCO at code 0 and 1, at VDDA 0.8 and 1.0 V
*
* cdc_core with the loop open (CODE from a source through 10 kohm, the phase detector's own
* output on its wire and shifter), the sensor bench model on SENS, the decimator's input pins
* as the 1.2 V load.  For each supply, three runs: sensor 1.0 pF with code 0, 1.25 and 1.5 pF
* with code 1.  Each starts from a defined state, both rings alike (start_open.sp: .ic, bias
* solved by the operating point).  Record length in cycles, not seconds (R2-7): the run goes on
* in 2 us pieces (stop/resume) until both rings have made measure.OPEN_EDGES rising edges; the
* post script leaves out the first and averages six whole cycles (measure.open_period).
* periods_post.py prints supply_shift_pct, the largest shift of the implied mean
* (T_sco - T_dco0)/(T_dco1 - T_dco0) from 0.8 to 1.0 V at 1.0, 1.25 and 1.5 pF.
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

.param vs={vdd} cs=1.0 code=0
VDDA vdda 0 {vs}
VDDD vddd 0 {vddd}
VCODE vcode 0 {code*vs}
RCODE vcode code 10k
XDUT vdda vdda vdda vdda vddd 0 sens bs clk sco q code cdc_core
XSEN sens vdda 0 sensor cs={cs*1p}
XDIG vddd 0 bs clk sco digital_load
.include start_open.sp

.control
set wall0 = `date +%s`
set wr_singlescale
set wr_vecnames
compose csv values 1.0 1.25 1.5
compose codev values 0 1 1
* rising edges each ring makes: measure.OPEN_EDGES (the first left out, six cycles, one more)
let need = 1 + 6 + 1
foreach v 0.8 1.0
  let k = 0
  while k < 3
    let c = csv[k]
    let d = codev[k]
    alterparam vs=$v
    alterparam cs=$&c
    alterparam code=$&d
    reset
    save time v(xdut.sco_a) v(xdut.clk_a)
    let tnext = 10u
    delete all
    stop when time > $&tnext
    tran 2n 400u 0 20n
    let done = 0
    while done = 0
      let vh = $v/2
      let xs = v(xdut.sco_a) gt vh
      let xd = v(xdut.clk_a) gt vh
      let n = length(xs)
      let es = mean((xs[1,n-1] - xs[0,n-2]) gt 0)*(n-1)
      let ed = mean((xd[1,n-1] - xd[0,n-2]) gt 0)*(n-1)
      if es ge need
        if ed ge need
          let done = 1
        end
      end
      if tnext gt 390u
        * a ring that does not run: the post script finds too few edges and fails
        let done = 1
      end
      if done = 0
        let tnext = tnext + 2u
        delete all
        stop when time > $&tnext
        resume
      end
    end
    rusage time
    set fn = "per_v{$v}_cs{$&c}_code{$&d}.txt"
    wrdata $fn v(xdut.sco_a) v(xdut.clk_a)
    let k = k + 1
  end
end
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
