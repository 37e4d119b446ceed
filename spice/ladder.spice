* ============================================================================
* ladder.spice  --  five-integrator LDI ladder, fully differential
* ============================================================================
*
* Half p of each integrator is the half whose output is <node>_outp; its
* summing node <node>_sump is the OTA input that <node>_outp feeds back to,
* so each OTA takes inp = <node>_sumn and inn = <node>_sump. A capacitor of
* negative charge sign samples the opposite output (crossed lines).
*
* V1, V3 and V5 take charge in p1 and I2, I4 in p2. Every switched
* capacitor samples in the other phase and is emptied into the summing node
* in its integrator's phase, except CD5, which tracks V5 in p1 and is
* cleared in p2 (the opposite half-delay of the load termination). Top
* plates switch on the early phases so that charge is fixed before the
* bottom plates move. In the transfer phase the bottom plates of the two
* halves are shorted, so common mode moves no charge.
*
* Every switch on a node at vcmi (top plates, summing nodes) is swn, driven
* from the lines that swing to vsw: p1e and p2e with their dummies on p1d and
* p2d, the late complements on that rail, and the resets on rsts with their
* dummies on rstsb. clkgen makes each early phase from its complement through
* one inverter, so p1eb rises before p1e falls and its dummies would fill
* partly through the switch that is still closed (qinjn_early_fc against
* qinjn_late_fc, sw_block). p1eb and p2eb therefore drive nothing here.

.subckt ladder vdd vss inp inn outp outn vbp vbpc vbnc vbn vcmi vcmo
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1d p2d rst rstb rsts rstsb

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

xcap v1_sump v1_sumn v1_outp v1_outn v1_topp v1_topn
+ i2_sump i2_sumn i2_outp i2_outn i2_topp i2_topn
+ v3_sump v3_sumn v3_outp v3_outn v3_topp v3_topn
+ i4_sump i4_sumn i4_outp i4_outn i4_topp i4_topn
+ v5_sump v5_sumn outp outn v5_topp v5_topn
+ cin_botp cin_botn cq12_botp cq12_botn cd1_botp cd1_botn
+ cq21_botp cq21_botn cq23_botp cq23_botn cq32_botp cq32_botn
+ cq34_botp cq34_botn cq43_botp cq43_botn cq45_botp cq45_botn
+ cq54_botp cq54_botn cd5_botp cd5_botn vss cap_array

* ----------------------------------------------------------------------------
* V1: source termination, samples input, I2 and itself in p2
* ----------------------------------------------------------------------------

xota1    vdd vss v1_sumn v1_sump v1_outp v1_outn vbp vbpc vbnc vbn vcmo
+        p1 p1b p2 p2b rst rstb ota

xt1p     v1_topp   v1_sump   p1e  p1d      vss swn
xt1n     v1_topn   v1_sumn   p1e  p1d      vss swn
xt1cp    v1_topp   vcmi      p2e  p2d      vss swn
xt1cn    v1_topn   vcmi      p2e  p2d      vss swn

xcin_p   cin_botp  inp       p2   p2b  vdd vss sw
xcin_n   cin_botn  inn       p2   p2b  vdd vss sw
xcin_s   cin_botp  cin_botn  p1   p1b  vdd vss sw

xcq12_p  cq12_botp i2_outn   p2   p2b  vdd vss sw
xcq12_n  cq12_botn i2_outp   p2   p2b  vdd vss sw
xcq12_s  cq12_botp cq12_botn p1   p1b  vdd vss sw

xcd1_p   cd1_botp  v1_outn   p2   p2b  vdd vss sw
xcd1_n   cd1_botn  v1_outp   p2   p2b  vdd vss sw
xcd1_s   cd1_botp  cd1_botn  p1   p1b  vdd vss sw

* ----------------------------------------------------------------------------
* I2: samples V1 and V3 in p1
* ----------------------------------------------------------------------------

xota2    vdd vss i2_sumn i2_sump i2_outp i2_outn vbp vbpc vbnc vbn vcmo
+        p1 p1b p2 p2b rst rstb ota

xt2p     i2_topp   i2_sump   p2e  p2d      vss swn
xt2n     i2_topn   i2_sumn   p2e  p2d      vss swn
xt2cp    i2_topp   vcmi      p1e  p1d      vss swn
xt2cn    i2_topn   vcmi      p1e  p1d      vss swn

xcq21_p  cq21_botp v1_outp   p1   p1b  vdd vss sw
xcq21_n  cq21_botn v1_outn   p1   p1b  vdd vss sw
xcq21_s  cq21_botp cq21_botn p2   p2b  vdd vss sw

xcq23_p  cq23_botp v3_outn   p1   p1b  vdd vss sw
xcq23_n  cq23_botn v3_outp   p1   p1b  vdd vss sw
xcq23_s  cq23_botp cq23_botn p2   p2b  vdd vss sw

* ----------------------------------------------------------------------------
* V3: samples I2 and I4 in p2, coupled to V1 and V5
* ----------------------------------------------------------------------------

xota3    vdd vss v3_sumn v3_sump v3_outp v3_outn vbp vbpc vbnc vbn vcmo
+        p1 p1b p2 p2b rst rstb ota

xt3p     v3_topp   v3_sump   p1e  p1d      vss swn
xt3n     v3_topn   v3_sumn   p1e  p1d      vss swn
xt3cp    v3_topp   vcmi      p2e  p2d      vss swn
xt3cn    v3_topn   vcmi      p2e  p2d      vss swn

xcq32_p  cq32_botp i2_outp   p2   p2b  vdd vss sw
xcq32_n  cq32_botn i2_outn   p2   p2b  vdd vss sw
xcq32_s  cq32_botp cq32_botn p1   p1b  vdd vss sw

xcq34_p  cq34_botp i4_outn   p2   p2b  vdd vss sw
xcq34_n  cq34_botn i4_outp   p2   p2b  vdd vss sw
xcq34_s  cq34_botp cq34_botn p1   p1b  vdd vss sw

* ----------------------------------------------------------------------------
* I4: samples V3 and V5 in p1
* ----------------------------------------------------------------------------

xota4    vdd vss i4_sumn i4_sump i4_outp i4_outn vbp vbpc vbnc vbn vcmo
+        p1 p1b p2 p2b rst rstb ota

xt4p     i4_topp   i4_sump   p2e  p2d      vss swn
xt4n     i4_topn   i4_sumn   p2e  p2d      vss swn
xt4cp    i4_topp   vcmi      p1e  p1d      vss swn
xt4cn    i4_topn   vcmi      p1e  p1d      vss swn

xcq43_p  cq43_botp v3_outp   p1   p1b  vdd vss sw
xcq43_n  cq43_botn v3_outn   p1   p1b  vdd vss sw
xcq43_s  cq43_botp cq43_botn p2   p2b  vdd vss sw

xcq45_p  cq45_botp outn      p1   p1b  vdd vss sw
xcq45_n  cq45_botn outp      p1   p1b  vdd vss sw
xcq45_s  cq45_botp cq45_botn p2   p2b  vdd vss sw

* ----------------------------------------------------------------------------
* V5: load termination, samples I4 in p2, tracks itself in p1
* ----------------------------------------------------------------------------

xota5    vdd vss v5_sumn v5_sump outp outn vbp vbpc vbnc vbn vcmo
+        p1 p1b p2 p2b rst rstb ota

xt5p     v5_topp   v5_sump   p1e  p1d      vss swn
xt5n     v5_topn   v5_sumn   p1e  p1d      vss swn
xt5cp    v5_topp   vcmi      p2e  p2d      vss swn
xt5cn    v5_topn   vcmi      p2e  p2d      vss swn

xcq54_p  cq54_botp i4_outp   p2   p2b  vdd vss sw
xcq54_n  cq54_botn i4_outn   p2   p2b  vdd vss sw
xcq54_s  cq54_botp cq54_botn p1   p1b  vdd vss sw

xcd5_p   cd5_botp  outp      p1   p1b  vdd vss sw
xcd5_n   cd5_botn  outn      p1   p1b  vdd vss sw
xcd5_s   cd5_botp  cd5_botn  p2   p2b  vdd vss sw

* ----------------------------------------------------------------------------
* Reset: summing nodes to vcmi, each output pair shorted
* ----------------------------------------------------------------------------
* Each output pair is shorted, not tied to vcmo, and each OTA closes its
* common-mode loop at DC in reset, so the outputs sit at vcmo from the
* operating point on and no OTA pulls on the reference string. The OTA's own
* reset switches also join its outputs through the sense node, but the
* shorts stay: with 3.3 mV of input offset on every OTA they held the
* differential output at release to 8.9 mV at ss_cold, against 25.8 mV
* without them, in scratch runs of the tone deck (failure notes, section 28).

xr1sp    v1_sump vcmi    rsts rstsb    vss swn
xr1sn    v1_sumn vcmi    rsts rstsb    vss swn
xr1o     v1_outp v1_outn rst rstb vdd vss sw
xr2sp    i2_sump vcmi    rsts rstsb    vss swn
xr2sn    i2_sumn vcmi    rsts rstsb    vss swn
xr2o     i2_outp i2_outn rst rstb vdd vss sw
xr3sp    v3_sump vcmi    rsts rstsb    vss swn
xr3sn    v3_sumn vcmi    rsts rstsb    vss swn
xr3o     v3_outp v3_outn rst rstb vdd vss sw
xr4sp    i4_sump vcmi    rsts rstsb    vss swn
xr4sn    i4_sumn vcmi    rsts rstsb    vss swn
xr4o     i4_outp i4_outn rst rstb vdd vss sw
xr5sp    v5_sump vcmi    rsts rstsb    vss swn
xr5sn    v5_sumn vcmi    rsts rstsb    vss swn
xr5o     outp    outn    rst rstb vdd vss sw

.ends ladder
