startup: supply ramp from zero with clock and bias running
* ============================================================================
* startup.sp  --  whole channel from a cold supply
* ============================================================================

.include ../spice/ladder.spice
.include ../spice/squelch.spice
.include drive.inc
.param tstop = 8m

vsupply  vdd 0 pwl(0 0 100u {vdd})

* ----------------------------------------------------------------------------
* Inputs at rest through 10 kOhm
* ----------------------------------------------------------------------------

vrest    rest 0 0.5
rsourcep rest inp 10k
rsourcen rest inn 10k

xdut     vdd 0 inp inn clk rst_n ibias tone squelch
cdecoder tone 0 5f

.save v(vdd) v(xdut.vcmo) v(tone)
+ v(xdut.xladder.v1_outp) v(xdut.xladder.v1_outn)
+ v(xdut.xladder.i2_outp) v(xdut.xladder.i2_outn)
+ v(xdut.xladder.v3_outp) v(xdut.xladder.v3_outn)
+ v(xdut.xladder.i4_outp) v(xdut.xladder.i4_outn)
+ v(xdut.ladderp) v(xdut.laddern)
.tran 1u {tstop} 0 4u

.control
run

* common-mode error of every OTA output against vcmo
let error1 = abs((v(xdut.xladder.v1_outp) + v(xdut.xladder.v1_outn))/2 - v(xdut.vcmo))
let error2 = abs((v(xdut.xladder.i2_outp) + v(xdut.xladder.i2_outn))/2 - v(xdut.vcmo))
let error3 = abs((v(xdut.xladder.v3_outp) + v(xdut.xladder.v3_outn))/2 - v(xdut.vcmo))
let error4 = abs((v(xdut.xladder.i4_outp) + v(xdut.xladder.i4_outn))/2 - v(xdut.vcmo))
let error5 = abs((v(xdut.ladderp) + v(xdut.laddern))/2 - v(xdut.vcmo))
let worst12 = (error1 + error2 + abs(error1 - error2))/2
let worst34 = (error3 + error4 + abs(error3 - error4))/2
let worst14 = (worst12 + worst34 + abs(worst12 - worst34))/2
let worst = (worst14 + error5 + abs(worst14 - error5))/2

* The first point is forced outside the band so that the last crossing
* always exists; a channel that never settles crosses at tstop or not at all.
let worst[0] = 1
meas tran settle when worst=0.02 fall=last
let settle_ms = settle*1e3
print settle_ms

* differential residue of every OTA 1 ms after release
let diff1 = v(xdut.xladder.v1_outp) - v(xdut.xladder.v1_outn)
let diff2 = v(xdut.xladder.i2_outp) - v(xdut.xladder.i2_outn)
let diff3 = v(xdut.xladder.v3_outp) - v(xdut.xladder.v3_outn)
let diff4 = v(xdut.xladder.i4_outp) - v(xdut.xladder.i4_outn)
let diff5 = v(xdut.ladderp) - v(xdut.laddern)
meas tran res1 find diff1 at=1.6m
meas tran res2 find diff2 at=1.6m
meas tran res3 find diff3 at=1.6m
meas tran res4 find diff4 at=1.6m
meas tran res5 find diff5 at=1.6m
let residue1_mv = res1*1e3
let residue2_mv = res2*1e3
let residue3_mv = res3*1e3
let residue4_mv = res4*1e3
let residue5_mv = res5*1e3
print residue1_mv residue2_mv residue3_mv residue4_mv residue5_mv

rusage traniter
.endc
.end
