supply_ripple: 50 mVpp at 201.6 Hz on the rail, inputs at rest
* ============================================================================
* supply_ripple.sp  --  rail ripple to ladder output, 15 ms from release
* ============================================================================

.include ../spice/ladder.spice
.include ../spice/squelch.spice
.include drive.inc

.param tstop = {trelease + 15m}

* ----------------------------------------------------------------------------
* Ripple on the rail from release
* ----------------------------------------------------------------------------

vripple  vdd rail sin(0 25m 201.6 {trelease})

* ----------------------------------------------------------------------------
* Inputs at rest through 10 kOhm
* ----------------------------------------------------------------------------

vrest    rest 0 0.5
rsourcep rest inp 10k
rsourcen rest inn 10k

xdut     vdd 0 inp inn clock rst_n ibias tone squelch
cdecoder tone 0 5f

.save v(vdd) v(tone) v(xdut.vcmo)
+ v(xdut.ladderp) v(xdut.laddern)
+ v(xdut.xladder.v1_outp) v(xdut.xladder.v1_outn)
+ v(xdut.xladder.i2_outp) v(xdut.xladder.i2_outn)
+ v(xdut.xladder.v3_outp) v(xdut.xladder.v3_outn)
+ v(xdut.xladder.i4_outp) v(xdut.xladder.i4_outn)
.tran 1u {tstop} 0 4u

.control
run
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(xdut.ladderp) v(xdut.laddern) v(vdd)

.include release.inc
.endc
.end
