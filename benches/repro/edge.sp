edge: whole channel at the tenth rising clock edge after the operating point
* ============================================================================
* edge.sp  --  reproduction of the clock-edge transient stop
* ============================================================================
* Included by scripts/repro_stop.sh after a header with the models, the
* temperature, vdd, the leaf netlists, the ladder, the top cell and
* drive.inc. The tone deck at tt stopped 40 ns after the tenth rising clock
* edge (1.24012 ms) with the kit's default absolute current tolerance.

.option reltol=1e-3 method=gear rshunt=1e12

vdd      vdd  rail 0
vtonep   tonep 0       sin(0.5  70.71m 203.5 {trelease})
vtonen   tonen 0       sin(0.5 -70.71m 203.5 {trelease})
vintp    sourcep tonep sin(0  141.42m 1000  {trelease})
vintn    sourcen tonen sin(0 -141.42m 1000  {trelease})
rsourcep sourcep inp   10k
rsourcen sourcen inn   10k
xdut     vdd 0 inp inn clock rst_n ibias tone squelch
cdecoder tone 0 5f

.save v(tone) v(xdut.ladderp) v(xdut.laddern)
.tran 1u 1.3m 0 4u

.control
run
let last_time = time[length(time)-1]
print last_time
rusage traniter
.endc
.end
