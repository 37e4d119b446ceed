passives bench
* ============================================================================
* passives.sp  --  AC response of the anti-alias and smoothing filters
* ============================================================================

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd     vdd     0       {vdd}

* ----------------------------------------------------------------------------
* Anti-alias filter
* ----------------------------------------------------------------------------

* source with 10 kOhm on each input
vaap    aa_srcp 0       dc 0.5 ac 0.5
vaan    aa_srcn 0       dc 0.5 ac 0.5 180
raap    aa_srcp aa_inp  10k
raan    aa_srcn aa_inn  10k

xaa     aa_inp aa_inn aa_outp aa_outn 0 aa_filter

* ladder input capacitors, 0.5 pF per side to a node near vcmi
xaaloadp aa_outp aa_ref cap_cmim w=18.2e-6 l=18.2e-6 m=1
xaaloadn aa_outn aa_ref cap_cmim w=18.2e-6 l=18.2e-6 m=1
vaaref  aa_ref  0       0.3

* ----------------------------------------------------------------------------
* Smoothing filter
* ----------------------------------------------------------------------------

* ladder output OTA, at vcmo
vsmp    sm_inp  0       dc 0.5 ac 0.5
vsmn    sm_inn  0       dc 0.5 ac 0.5 180

xsm     sm_inp sm_inn sm_outp sm_outn 0 smooth

* comparator input pair with its tail current
xsmloadp vdd sm_outp sm_tail 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xsmloadn vdd sm_outn sm_tail 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
ismtail sm_tail 0       2u

* Starting the tail near its bias skips gmin stepping, whose trial voltages
* set off the rppd model's vmax warnings.
.nodeset v(sm_tail)=0.2

.save v(aa_srcp) v(aa_srcn) v(aa_outp) v(aa_outn)
+     v(sm_inp) v(sm_inn) v(sm_outp) v(sm_outn)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control

* DC reference
ac lin 3 0.1 0.3
let aa_dc = db((v(aa_outp) - v(aa_outn)) / (v(aa_srcp) - v(aa_srcn)))[0]
let sm_dc = db((v(sm_outp) - v(sm_outn)) / (v(sm_inp) - v(sm_inn)))[0]

* tone band
ac lin 400 67 254.1
let aa_band = db((v(aa_outp) - v(aa_outn)) / (v(aa_srcp) - v(aa_srcn)))
let aa_droop = ac1.aa_dc - vecmin(aa_band)

* first image band and clock
ac lin 3 7810 8318
let aa_image = db((v(aa_outp) - v(aa_outn)) / (v(aa_srcp) - v(aa_srcn)))
let sm_clock = db((v(sm_outp) - v(sm_outn)) / (v(sm_inp) - v(sm_inn)))

* smoothing pole
ac dec 2000 100 100k
let sm_gain = db((v(sm_outp) - v(sm_outn)) / (v(sm_inp) - v(sm_inn))) - ac1.sm_dc
meas ac sm_pole_hz when sm_gain=-3.0103

let aa_droop_db           = ac2.aa_droop
let aa_atten_7k81_db      = ac1.aa_dc - ac3.aa_image[0]
let smooth_pole_khz       = sm_pole_hz / 1000
let smooth_atten_8k064_db = ac1.sm_dc - ac3.sm_clock[1]
print aa_droop_db aa_atten_7k81_db smooth_pole_khz smooth_atten_8k064_db

.endc

.end
