reset: ladder, bias and bench phases from the operating point in reset
* ============================================================================
* reset.sp  --  reproduction of the reset-time transient stop
* ============================================================================
* Included by scripts/repro_stop.sh after a header with the models, the
* temperature, vdd and the leaf netlists.

.option reltol=1e-3 method=trap chgtol=1e-16 rshunt=1e12

.param tclock   = {1/8064}
.param trelease = 500u

* ----------------------------------------------------------------------------
* Phases from timed sources through inverters of kit devices
* ----------------------------------------------------------------------------
* Each source gives a phase's complement; one inverter makes the phase and a
* second its complement. The swn lines come from inverters on vsw, and p1eb
* and p2eb, which drive nothing in the ladder, are the sources themselves.
* 20 ns gap, 10 ns early lead, 1 ns source edges.

.subckt bench_inverter in out vdd vss
xn  out in vss vss sg13_lv_nmos w=1u l=0.13u
xp  out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

.param gap = 20n lead = 10n edge = 1n
vs1      s1  0 pulse({vdd} 0 {gap}            {edge} {edge} {tclock/2 - 2*gap}        {tclock})
vs1e     s1e 0 pulse({vdd} 0 {gap}            {edge} {edge} {tclock/2 - 2*gap - lead} {tclock})
vs2      s2  0 pulse({vdd} 0 {tclock/2 + gap} {edge} {edge} {tclock/2 - 2*gap}        {tclock})
vs2e     s2e 0 pulse({vdd} 0 {tclock/2 + gap} {edge} {edge} {tclock/2 - 2*gap - lead} {tclock})
vreset   rst_n 0 pwl(0 0 {trelease} 0 {trelease + 20n} {vdd})
xi1      s1    p1   vdd 0 bench_inverter
xi1b     p1    p1b  vdd 0 bench_inverter
xi1e     s1e   p1e  vsw 0 bench_inverter
xi1d     p1    p1d  vsw 0 bench_inverter
xi2      s2    p2   vdd 0 bench_inverter
xi2b     p2    p2b  vdd 0 bench_inverter
xi2e     s2e   p2e  vsw 0 bench_inverter
xi2d     p2    p2d  vsw 0 bench_inverter
xir      rst_n rst  vdd 0 bench_inverter
xirb     rst   rstb vdd 0 bench_inverter
xirs     rst_n rsts vsw 0 bench_inverter
xirsb    rsts  rstsb vsw 0 bench_inverter

* ----------------------------------------------------------------------------
* Ladder and bias
* ----------------------------------------------------------------------------

vsupply  vdd 0 {vdd}
ibias    vdd ibias 1u
vinp     inp 0 sin(0.5  0.1 203.5 {trelease})
vinn     inn 0 sin(0.5 -0.1 203.5 {trelease})
xbias    vdd 0 ibias vbp vbpc vbnc vbn vcmi vcmo vsw bias
xladder  vdd 0 inp inn outp outn vbp vbpc vbnc vbn vcmi vcmo
+        p1 p1b p2 p2b p1e s1e p2e s2e p1d p2d rst rstb rsts rstsb ladder

.save v(outp) v(outn) v(vcmi) v(vcmo)
.tran 1u 1m 0 4u

.control
run
let last_time = time[length(time)-1]
print last_time
rusage traniter
.endc
.end
