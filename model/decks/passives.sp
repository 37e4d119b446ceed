* ============================================================================
* passives.sp  --  half-circuit R and C of aa_filter and smooth
* ============================================================================

* The title line and the includes of the header and cells are put above
* this text when the deck is written. Every copy of a cell sits at the
* channel's common mode of 0.5 V.

.param common = 0.5
.param swing  = 0.1

* ----------------------------------------------------------------------------
* Anti-alias filter
* ----------------------------------------------------------------------------

* DC, outputs held
vaadcip aa_dc_inp  0 dc {common + swing}
vaadcin aa_dc_inn  0 dc {common - swing}
vaadcop aa_dc_outp 0 dc {common}
vaadcon aa_dc_outn 0 dc {common}
xaadc   aa_dc_inp aa_dc_inn aa_dc_outp aa_dc_outn 0 aa_filter

* AC, inputs driven and outputs held
vaaaip  aa_a_inp   0 dc {common} ac 0.5
vaaain  aa_a_inn   0 dc {common} ac 0.5 180
vaaaop  aa_a_outp  0 dc {common} ac 0
vaaaon  aa_a_outn  0 dc {common} ac 0
xaaa    aa_a_inp aa_a_inn aa_a_outp aa_a_outn 0 aa_filter

* AC, inputs held and outputs driven
vaabip  aa_b_inp   0 dc {common} ac 0
vaabin  aa_b_inn   0 dc {common} ac 0
vaabop  aa_b_outp  0 dc {common} ac 0.5
vaabon  aa_b_outn  0 dc {common} ac 0.5 180
xaab    aa_b_inp aa_b_inn aa_b_outp aa_b_outn 0 aa_filter

* AC, inputs driven and outputs open
vaacip  aa_c_inp   0 dc {common} ac 0.5
vaacin  aa_c_inn   0 dc {common} ac 0.5 180
xaac    aa_c_inp aa_c_inn aa_c_outp aa_c_outn 0 aa_filter

* ----------------------------------------------------------------------------
* Smoothing filter
* ----------------------------------------------------------------------------

* DC, outputs held
vsmdcip sm_dc_inp  0 dc {common + swing}
vsmdcin sm_dc_inn  0 dc {common - swing}
vsmdcop sm_dc_outp 0 dc {common}
vsmdcon sm_dc_outn 0 dc {common}
xsmdc   sm_dc_inp sm_dc_inn sm_dc_outp sm_dc_outn 0 smooth

* AC, inputs held and outputs driven
vsmbip  sm_b_inp   0 dc {common} ac 0
vsmbin  sm_b_inn   0 dc {common} ac 0
vsmbop  sm_b_outp  0 dc {common} ac 0.5
vsmbon  sm_b_outn  0 dc {common} ac 0.5 180
xsmb    sm_b_inp sm_b_inn sm_b_outp sm_b_outn 0 smooth

* AC, inputs driven and outputs open
vsmcip  sm_c_inp   0 dc {common} ac 0.5
vsmcin  sm_c_inn   0 dc {common} ac 0.5 180
xsmc    sm_c_inp sm_c_inn sm_c_outp sm_c_outn 0 smooth

.control

* ----------------------------------------------------------------------------
* Resistances
* ----------------------------------------------------------------------------

op
print v(aa_dc_inp) v(aa_dc_inn) v(xaadc.midp) v(xaadc.midn) v(aa_dc_outp) v(aa_dc_outn)
print i(vaadcip) i(vaadcin) i(vaadcop) i(vaadcon)
print v(sm_dc_inp) v(sm_dc_inn) v(sm_dc_outp) v(sm_dc_outn)
print i(vsmdcip) i(vsmdcin) i(vsmdcop) i(vsmdcon)

* ----------------------------------------------------------------------------
* Capacitances near the poles
* ----------------------------------------------------------------------------

ac lin 1 2k 2k
let extract_hz = real(frequency)
print extract_hz
print v(aa_a_inp) v(aa_a_inn) v(xaaa.midp) v(xaaa.midn)
print i(vaaaip) i(vaaain) i(vaaaop) i(vaaaon)
print v(aa_b_outp) v(aa_b_outn) v(xaab.midp) v(xaab.midn)
print i(vaabip) i(vaabin) i(vaabop) i(vaabon)
print v(sm_b_outp) v(sm_b_outn) i(vsmbip) i(vsmbin) i(vsmbop) i(vsmbon)

* ----------------------------------------------------------------------------
* Open-output responses for the check
* ----------------------------------------------------------------------------

ac lin 1 1k 1k
let aa_open_1000 = (v(aa_c_outp) - v(aa_c_outn))/(v(aa_c_inp) - v(aa_c_inn))
print aa_open_1000

ac lin 1 7.81k 7.81k
let aa_open_7810 = (v(aa_c_outp) - v(aa_c_outn))/(v(aa_c_inp) - v(aa_c_inn))
print aa_open_7810

ac lin 1 8.064k 8.064k
let smooth_open_8064 = (v(sm_c_outp) - v(sm_c_outn))/(v(sm_c_inp) - v(sm_c_inn))
print smooth_open_8064
.endc

.end
