* ============================================================================
* release.inc  --  common-mode errors at release and run cost
* ============================================================================
* Control lines, included inside each channel bench's .control block after
* its run. They read release_time and clock_period from drive.inc.

* output common mode of each OTA against vcmo at release
let cm_v1 = (v(xdut.xladder.v1_outp) + v(xdut.xladder.v1_outn))/2 - v(xdut.vcmo)
let cm_i2 = (v(xdut.xladder.i2_outp) + v(xdut.xladder.i2_outn))/2 - v(xdut.vcmo)
let cm_v3 = (v(xdut.xladder.v3_outp) + v(xdut.xladder.v3_outn))/2 - v(xdut.vcmo)
let cm_i4 = (v(xdut.xladder.i4_outp) + v(xdut.xladder.i4_outn))/2 - v(xdut.vcmo)
let cm_v5 = (v(xdut.ladderp) + v(xdut.laddern))/2 - v(xdut.vcmo)
foreach stage v1 i2 v3 i4 v5
  unlet cm_at_release
  meas tran cm_at_release find cm_$stage at=$&release_time
  let cm_release_mv_$stage = cm_at_release*1e3
  print cm_release_mv_$stage
end

* the same over the last eight clock periods, where the switched-capacitor
* sensing runs and the leakage of the sense node counts
let run_end = time[length(time)-1]
let rest_from = run_end - 8*clock_period
foreach stage v1 i2 v3 i4 v5
  unlet cm_at_rest
  meas tran cm_at_rest avg cm_$stage from=$&rest_from to=$&run_end
  let cm_rest_mv_$stage = cm_at_rest*1e3
  print cm_rest_mv_$stage
end

* iterations and clock periods for measure.iterations
let clock_periods = time[length(time)-1]/clock_period
rusage traniter > traniter.txt
echo "clock periods = $&clock_periods" >> traniter.txt
