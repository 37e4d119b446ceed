startup: supply ramp from zero with clock and bias running
* ============================================================================
* startup.sp  --  whole channel from a cold supply
* ============================================================================

.include ../spice/ladder.spice
.include ../spice/squelch.spice

.param tramp    = 100u
.param trelease = {tramp + 500u}
.param tclock   = {1/8064}
.param tstop    = 8.1m
.csparam release_time = {trelease}
.csparam clock_period = {tclock}

* ----------------------------------------------------------------------------
* Ramped rail, bias, and clock and reset through inverters on the rail
* ----------------------------------------------------------------------------
* Two inverters of kit devices on the ramping rail drive clk and rst_n, so
* that no input of the channel rises above its own supply. The ramp is
* straight but listed in 20 segments: each corner is a breakpoint, which
* keeps the solver's steps short while the clock generator's latch resolves
* at a few hundred millivolts of supply (a single 100 us segment stopped at
* 20 us at tt).

.subckt bench_buffer in out vdd vss
xn1  mid in  vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1  mid in  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xn2  out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2  out mid vdd vdd sg13_lv_pmos w=1u   l=0.13u
.ends

vsupply  vdd   0 pwl(
+ 0 0 {1*tramp/20} {1*vdd/20} {2*tramp/20} {2*vdd/20} {3*tramp/20} {3*vdd/20}
+ {4*tramp/20} {4*vdd/20} {5*tramp/20} {5*vdd/20} {6*tramp/20} {6*vdd/20} {7*tramp/20} {7*vdd/20}
+ {8*tramp/20} {8*vdd/20} {9*tramp/20} {9*vdd/20} {10*tramp/20} {10*vdd/20} {11*tramp/20} {11*vdd/20}
+ {12*tramp/20} {12*vdd/20} {13*tramp/20} {13*vdd/20} {14*tramp/20} {14*vdd/20} {15*tramp/20} {15*vdd/20}
+ {16*tramp/20} {16*vdd/20} {17*tramp/20} {17*vdd/20} {18*tramp/20} {18*vdd/20} {19*tramp/20} {19*vdd/20}
+ {20*tramp/20} {20*vdd/20})
ibias    vdd   ibias pwl(0 0 {tramp} 1u)
.include clock.inc
vreset   reset 0 pwl(0 0 {trelease} 0 {trelease + 20n} {vdd})
xclock   clock clk   vdd 0 bench_buffer
xreset   reset rst_n vdd 0 bench_buffer

* ----------------------------------------------------------------------------
* Inputs at rest through 10 kOhm
* ----------------------------------------------------------------------------

vrest    rest 0 0.5
rsourcep rest inp 10k
rsourcen rest inn 10k

xdut     vdd 0 inp inn clk rst_n ibias tone squelch
cdecoder tone 0 5f

.save v(vdd) v(tone) v(xdut.vcmo) v(xdut.vcmi)
+ v(xdut.ladderp) v(xdut.laddern)
+ v(xdut.xladder.v1_outp) v(xdut.xladder.v1_outn)
+ v(xdut.xladder.i2_outp) v(xdut.xladder.i2_outn)
+ v(xdut.xladder.v3_outp) v(xdut.xladder.v3_outn)
+ v(xdut.xladder.i4_outp) v(xdut.xladder.i4_outn)
+ v(xdut.xladder.v1_sump) v(xdut.xladder.v1_sumn)
+ v(xdut.xladder.i2_sump) v(xdut.xladder.i2_sumn)
+ v(xdut.xladder.v3_sump) v(xdut.xladder.v3_sumn)
+ v(xdut.xladder.i4_sump) v(xdut.xladder.i4_sumn)
+ v(xdut.xladder.v5_sump) v(xdut.xladder.v5_sumn)
.tran 1u {tstop} 0 4u

.control
run

* ----------------------------------------------------------------------------
* Output common mode of every OTA against vcmo
* ----------------------------------------------------------------------------

let error1 = abs((v(xdut.xladder.v1_outp) + v(xdut.xladder.v1_outn))/2 - v(xdut.vcmo))
let error2 = abs((v(xdut.xladder.i2_outp) + v(xdut.xladder.i2_outn))/2 - v(xdut.vcmo))
let error3 = abs((v(xdut.xladder.v3_outp) + v(xdut.xladder.v3_outn))/2 - v(xdut.vcmo))
let error4 = abs((v(xdut.xladder.i4_outp) + v(xdut.xladder.i4_outn))/2 - v(xdut.vcmo))
let error5 = abs((v(xdut.ladderp) + v(xdut.laddern))/2 - v(xdut.vcmo))
let worst12 = (error1 + error2 + abs(error1 - error2))/2
let worst34 = (error3 + error4 + abs(error3 - error4))/2
let worst14 = (worst12 + worst34 + abs(worst12 - worst34))/2
let worst   = (worst14 + error5 + abs(worst14 - error5))/2

* The error is read 1 us before every clock edge, where each phase has
* settled; the switching spikes at the edges themselves are not judged.
* Settling is the first such instant after the last one outside the band,
* and a channel whose last instant is outside has not settled.
let last_time   = time[length(time)-1]
let last_out    = 0
let last_out_10 = 0
let k = 1
while k*clock_period/2 < last_time
  let probe = k*clock_period/2 - 1e-6
  unlet sample
  meas tran sample find worst at=$&probe > /dev/null
  if sample > 0.02
    let last_out = probe
  end
  if sample > 0.01
    let last_out_10 = probe
  end
  let k = k + 1
end
let settle_ms      = (last_out + clock_period/2)*1e3
let settle_10mv_ms = (last_out_10 + clock_period/2)*1e3
print settle_ms settle_10mv_ms

* ----------------------------------------------------------------------------
* References in reset against their running values
* ----------------------------------------------------------------------------
* The running value is the mean over the last clock period of the run.

let last_start = last_time - clock_period
meas tran vcmo_running avg v(xdut.vcmo) from=$&last_start to=$&last_time
meas tran vcmi_running avg v(xdut.vcmi) from=$&last_start to=$&last_time
let reset_probe = release_time - 10e-6
meas tran vcmo_in_reset find v(xdut.vcmo) at=$&reset_probe
meas tran vcmi_before_release find v(xdut.vcmi) at=$&reset_probe
let vcmo_reset_error_mv = (vcmo_in_reset - vcmo_running)*1e3
let vcmi_release_error_mv = (vcmi_before_release - vcmi_running)*1e3
print vcmo_reset_error_mv vcmi_release_error_mv

* ----------------------------------------------------------------------------
* Summing-node common mode against vcmi, 1 ms after release
* ----------------------------------------------------------------------------

let settled = release_time + 1e-3
let sum_error = 0
foreach stage v1 i2 v3 i4 v5
  unlet sum_cm
  let sum_node = (v(xdut.xladder.{$stage}_sump) + v(xdut.xladder.{$stage}_sumn))/2 - v(xdut.vcmi)
  meas tran sum_cm find sum_node at=$&settled
  if abs(sum_cm) > abs(sum_error)
    let sum_error = sum_cm
  end
end
let sum_cm_error_mv = sum_error*1e3
print sum_cm_error_mv

* ----------------------------------------------------------------------------
* Differential residue of every OTA 1 ms after release
* ----------------------------------------------------------------------------

let diff1 = v(xdut.xladder.v1_outp) - v(xdut.xladder.v1_outn)
let diff2 = v(xdut.xladder.i2_outp) - v(xdut.xladder.i2_outn)
let diff3 = v(xdut.xladder.v3_outp) - v(xdut.xladder.v3_outn)
let diff4 = v(xdut.xladder.i4_outp) - v(xdut.xladder.i4_outn)
let diff5 = v(xdut.ladderp) - v(xdut.laddern)
meas tran res1 find diff1 at=$&settled
meas tran res2 find diff2 at=$&settled
meas tran res3 find diff3 at=$&settled
meas tran res4 find diff4 at=$&settled
meas tran res5 find diff5 at=$&settled
let residue1_mv = res1*1e3
let residue2_mv = res2*1e3
let residue3_mv = res3*1e3
let residue4_mv = res4*1e3
let residue5_mv = res5*1e3
print residue1_mv residue2_mv residue3_mv residue4_mv residue5_mv

.include release.inc
.endc
.end
