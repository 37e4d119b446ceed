tone: 203.5 Hz tone with 1 kHz interferer, 25 ms from release
* ============================================================================
* tone.sp  --  whole channel, tone run from rest
* ============================================================================

.include ../spice/ladder.spice
.include ../spice/squelch.spice
.include drive.inc

.param tstop = {trelease + 25m}
.param vcm   = 0.5
.csparam stop_time = {tstop}

vdd      vdd  rail 0

* ----------------------------------------------------------------------------
* Source: 100 mVrms tone and 200 mVrms interferer, differential, 10 kOhm
* ----------------------------------------------------------------------------
* Both start from zero phase at release and rest at vcm before it.

vtonep   tonep 0       sin({vcm}  70.71m 203.5 {trelease})
vtonen   tonen 0       sin({vcm} -70.71m 203.5 {trelease})
vintp    sourcep tonep sin(0  141.42m 1000  {trelease})
vintn    sourcen tonen sin(0 -141.42m 1000  {trelease})
rsourcep sourcep inp   10k
rsourcen sourcen inn   10k

* ----------------------------------------------------------------------------
* Channel and decoder input load
* ----------------------------------------------------------------------------

xdut     vdd 0 inp inn clock rst_n ibias tone squelch
cdecoder tone 0 5f

.save v(tone) v(vdd) i(vsupply) v(inp) v(inn) v(xdut.vcmo)
+ v(xdut.ladderp) v(xdut.laddern)
+ v(xdut.xladder.v1_outp) v(xdut.xladder.v1_outn)
+ v(xdut.xladder.i2_outp) v(xdut.xladder.i2_outn)
+ v(xdut.xladder.v3_outp) v(xdut.xladder.v3_outn)
+ v(xdut.xladder.i4_outp) v(xdut.xladder.i4_outn)
+ v(xdut.xladder.v1_sump) v(xdut.xladder.v1_sumn)
.tran 1u {tstop} 0 4u

.control
run
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(tone) v(vdd) v(inp) v(inn) v(xdut.ladderp) v(xdut.laddern)

* supply power; ibias is drawn from vdd, so it is included
let supply_power = -v(vdd)*i(vsupply)
meas tran power_avg avg supply_power from=$&release_time to=$&stop_time
let power_uw = power_avg*1e6
print power_uw

* first OTA's input common mode, for the source common-mode record
let input_cm = (v(xdut.xladder.v1_sump) + v(xdut.xladder.v1_sumn))/2
meas tran input_cm_avg avg input_cm from=$&release_time to=$&stop_time
let ota1_input_cm_mv = input_cm_avg*1e3
print ota1_input_cm_mv

.include release.inc
.endc
.end
