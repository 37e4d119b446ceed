tone: 203.5 Hz tone with 1 kHz interferer, 25 ms from release
* ============================================================================
* tone.sp  --  whole channel, tone run from rest
* ============================================================================

.include ../spice/ladder.spice
.include ../spice/squelch.spice

.include drive.inc
.param tstop = {trelease + 25m}
.param vcm   = 0.5

vsupply  vdd 0 pwl(0 0 100u {vdd})

* ----------------------------------------------------------------------------
* Source: 100 mVrms tone and 200 mVrms interferer, differential, 10 kOhm
* ----------------------------------------------------------------------------

vtonep   tonep 0      sin({vcm}  70.71m 203.5 {trelease})
vtonen   tonen 0      sin({vcm} -70.71m 203.5 {trelease})
vintp    sourcep tonep sin(0  141.42m 1000  {trelease})
vintn    sourcen tonen sin(0 -141.42m 1000  {trelease})
rsourcep sourcep inp 10k
rsourcen sourcen inn 10k

* ----------------------------------------------------------------------------
* Channel and decoder input load
* ----------------------------------------------------------------------------

xdut     vdd 0 inp inn clk rst_n ibias tone squelch
cdecoder tone 0 5f

.save v(tone) v(vdd) i(vsupply) v(xdut.ladderp) v(xdut.laddern)
+ v(xdut.xladder.v1_sump) v(xdut.xladder.v1_sumn)
.tran 1u {tstop} 0 4u

.control
run
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(tone) v(vdd)

let supply_power = -v(vdd)*i(vsupply)
meas tran power_avg avg supply_power from=600u to=25.6m
let power_uw = power_avg*1e6
print power_uw

* first OTA's input common mode, for the source common-mode check
let input_cm = (v(xdut.xladder.v1_sump) + v(xdut.xladder.v1_sumn))/2
meas tran input_cm_avg avg input_cm from=600u to=25.6m
let ota1_input_cm_mv = input_cm_avg*1e3
print ota1_input_cm_mv

rusage traniter
.endc
.end
