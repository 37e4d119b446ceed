comparator block testbench
* ============================================================================
* comparator.sp  --  thresholds, delay, current and reset of comparator
* ============================================================================

.param triangle   = 20m
.param swing      = 0.03
.param step_start = 0
.param step_rise  = 0
.param step_hold  = 0
.param step_fall  = 0
.param reset_idle = 0
.param reset_on   = 28m
.param reset_off  = 32m

Vdd     vdd     0       {vdd}
Vss     vss     0       0

* ----------------------------------------------------------------------------
* Bias fixture
* ----------------------------------------------------------------------------

Ibias   0       vbn     1u
Xunit   vbn     vbn     vss     vss     sg13_lv_nmos w=1u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* Differential input about 0.50 V through the smoothing RC
* ----------------------------------------------------------------------------

* Each side is a triangle in series with a step source. The first run uses
* the triangle alone, the second the steps alone, placed about the measured
* thresholds. The triangle has a 2 ns top because ngspice reads a zero
* pulse width as the whole run.
Vcm     cm      0       0.5
Vtrip   tri_p   cm      pulse({-swing} {swing} 0 {triangle/2-1n} {triangle/2-1n} 2n {triangle})
Vtrin   tri_n   cm      pulse({swing} {-swing} 0 {triangle/2-1n} {triangle/2-1n} 2n {triangle})
Vstepp  src_p   tri_p   pwl(0 {step_start/2}  50u {step_start/2}  50.01u {step_rise/2}
+                          100u {step_rise/2} 100.01u {step_hold/2} 120u {step_hold/2}
+                          120.01u {step_fall/2})
Vstepn  src_n   tri_n   pwl(0 {-step_start/2} 50u {-step_start/2} 50.01u {-step_rise/2}
+                          100u {-step_rise/2} 100.01u {-step_hold/2} 120u {-step_hold/2}
+                          120.01u {-step_fall/2})
Rp      src_p   inp     75k
Rn      src_n   inn     75k
Cp      inp     0       1.2p
Cn      inn     0       1.2p

Vrst    rst     0       pwl(0 {reset_idle*vdd} {reset_on} {reset_idle*vdd} {reset_on+20n} {vdd}
+                           {reset_off} {vdd} {reset_off+20n} 0)

Xcomp   vdd vss inp inn vbn rst tone comparator
Ctone   tone    0       10f

.save v(vdd) i(vdd) v(inp) v(inn) v(tone) v(rst)

.control

* Thresholds from the first triangle period
* The time step is held to 0.2 us. With 5 us steps ngspice stopped at the
* latch flip with "timestep too small" in about one mismatch sample in five,
* and with 0.5 us at slow, cold and 1.32 V.
tran 2u 34m 0 0.2u
let half = 0.5*v(vdd)[0]
let input = v(inp) - v(inn)
meas tran rise_v find input when v(tone)=$&half rise=1 > /dev/null
meas tran fall_v find input when v(tone)=$&half fall=1 > /dev/null
meas tran supply_a avg i(vdd) from=2m to=22m > /dev/null
meas tran reset_high_v max v(tone) from=28.001m to=32m > /dev/null
meas tran before_reset_v find v(tone) at=27.9m > /dev/null

let vth_rise_mv = rise_v*1e3
let vth_fall_mv = fall_v*1e3
let hyst_mv     = vth_rise_mv - vth_fall_mv
let offset_mv   = (vth_rise_mv + vth_fall_mv)/2
let current_ua  = -supply_a*1e6
print vth_rise_mv vth_fall_mv hyst_mv offset_mv current_ua before_reset_v reset_high_v

* Delay for 10 mV overdrive
* Reset holds the latch low until 20 us, with the input 10 mV inside the
* rising threshold. At 50 us the input steps 10 mV past it, at 100 us back
* inside the falling threshold and at 120 us 10 mV past that.
let start = rise_v - 0.01
let rise  = rise_v + 0.01
let hold  = fall_v + 0.01
let fall  = fall_v - 0.01
alterparam swing      = 0
alterparam step_start = $&start
alterparam step_rise  = $&rise
alterparam step_hold  = $&hold
alterparam step_fall  = $&fall
alterparam reset_idle = 1
alterparam reset_on   = 1u
alterparam reset_off  = 20u
reset
tran 2n 150u 0 100n
let half = 0.5*v(vdd)[0]
meas tran start_low_v find v(tone) at=49u > /dev/null
meas tran rise_s when v(tone)=$&half rise=1 td=50u > /dev/null
meas tran fall_s when v(tone)=$&half fall=1 td=120u > /dev/null
let delay_rise_us = (rise_s - 50e-6)*1e6
let delay_fall_us = (fall_s - 120e-6)*1e6
let delay_us = delay_rise_us
if delay_fall_us > delay_us
  let delay_us = delay_fall_us
end
print start_low_v delay_rise_us delay_fall_us delay_us
.endc

.end
