comparator: threshold run of the comparator block bench with 0.5 us steps
* ============================================================================
* comparator.sp  --  reproduction of the latch-flip transient stop
* ============================================================================
* Included by scripts/repro_stop.sh after a header with the models, the
* temperature, vdd and the leaf netlists; run at slow, cold and 1.32 V. The
* fixture and triangle are those of benches/blocks/comparator.sp, whose
* threshold run is held to 0.2 us steps because 0.5 us stops ngspice at a
* latch flip on the kit's models.

.option reltol=1e-3 method=gear abstol=1e-10 rshunt=1e12

.param triangle = 20m
.param swing    = 0.03

Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ----------------------------------------------------------------------------
* Bias fixture
* ----------------------------------------------------------------------------

Ibias   0       vbn     1u
Xunit   vbn     vbn     vss     vss     sg13_lv_nmos w=1u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* Differential triangle about 0.50 V through the smoothing RC
* ----------------------------------------------------------------------------

* The step sources are kept at zero so that the breakpoints, and with them
* the time steps, are those of the block bench.
Vcm     cm      0       0.5
Vtrip   tri_p   cm      pulse({-swing} {swing} 0 {triangle/2-1n} {triangle/2-1n} 2n {triangle})
Vtrin   tri_n   cm      pulse({swing} {-swing} 0 {triangle/2-1n} {triangle/2-1n} 2n {triangle})
Vstepp  src_p   tri_p   pwl(0 0 50u 0 50.01u 0 100u 0 100.01u 0 120u 0 120.01u 0)
Vstepn  src_n   tri_n   pwl(0 0 50u 0 50.01u 0 100u 0 100.01u 0 120u 0 120.01u 0)
Rp      src_p   inp     75k
Rn      src_n   inn     75k
Cp      inp     0       1.2p
Cn      inn     0       1.2p

Vrst    rst     0       pwl(0 0 28m 0 {28m+20n} {vdd} 32m {vdd} {32m+20n} 0)

Xcomp   vdd vss inp inn vbn rst tone comparator
Ctone   tone    0       10f

.save v(vdd) i(vdd) v(inp) v(inn) v(tone) v(rst)

.control
tran 2u 34m 0 0.5u
let last_time = time[length(time)-1]
print last_time
rusage traniter
.endc
.end
