* ==============================================================================================
* record.ctl: an open-loop record of a computed length
* ==============================================================================================
* included inside a deck's .control
let tries = 0
let done = 0
while done = 0
  * one plain transient from t = 0, never stop and resume: a resumed one aborted on one
  * element order of the extracted pair (failure log, "pair_match sample 21")
  tran 2n $&tstop 0 20n
  let vh = v(vdda)[0]/2
  let emin = need
  foreach ring $rings
    let xr = $ring gt vh
    let n = length(xr)
    let er = mean((xr[1,n-1] - xr[0,n-2]) gt 0)*(n-1)
    if er lt emin
      let emin = er
    end
  end
  let tries = tries + 1
  if emin ge need
    let done = 1
  end
  * one rerun; a record still short fails in its post script
  if tries ge 2
    let done = 1
  end
  if done = 0
    * edges e1..eN by tstop: the period is at most (tstop - e1)/(N - 1)
    if emin ge 2
      let tstop = tstop * (need - 0.5) / (emin - 1)
    else
      let tstop = tstop * 4
    end
    if tstop gt tlimit
      let tstop = tlimit
    end
  end
end
* the record's longest last period, either ring: a later record's first length
let tper = 0
foreach ring $rings
  let xr = $ring gt vh
  let n = length(xr)
  let te = time[1,n-1] * ((xr[1,n-1] - xr[0,n-2]) gt 0)
  let tlast = vecmax(te)
  if tlast - vecmax(te * (te lt tlast)) gt tper
    let tper = tlast - vecmax(te * (te lt tlast))
  end
end
