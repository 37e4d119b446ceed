sw block testbench
* ============================================================================
* sw.sp  --  on-resistance, charge injection and leakage of sw and swn
* ============================================================================

.param vcmi = 0.28

Vdd     vdd     0   {vdd}
Vss     vss     0   0

* swn gates swing to vsw, made by bias from the bench current. Each swn
* gate source is the matching full-swing source scaled to vsw.
Ibias   vdd     ibias   1u
Xbias   vdd     vss     ibias   vbp     vbpc    vbnc    vbn     cmi     cmo     vsw     bias

* ----------------------------------------------------------------------------
* sw: closed, 1 mV across
* ----------------------------------------------------------------------------

Xclosed a_on    b_on    vdd     vss     vdd     vss     sw
Vsignal a_on    0       0.5
Vdrop   b_on    a_on    1m

* ----------------------------------------------------------------------------
* sw: opening onto 0.25 pF at vcmo and at vcmi
* ----------------------------------------------------------------------------

* Both gates switch in 5 ns, about as fast as the loaded outputs of clkgen,
* so that less of the channel charge escapes to the source side.
Ven     en      0       pwl(0 {vdd} 1u {vdd} 1.005u 0)
Venb    enb     0       pwl(0 0     1u 0     1.005u {vdd})

Xopen   a_inj   b_inj   en      enb     vdd     vss     sw
Vsource a_inj   0       0.5
Chold   b_inj   0       0.25p

Xopenl  a_injl  b_injl  en      enb     vdd     vss     sw
Vsourcl a_injl  0       {vcmi}
Choldl  b_injl  0       0.25p

* ----------------------------------------------------------------------------
* sw: open, 0.5 V across
* ----------------------------------------------------------------------------

Xoff    a_off   b_off   vss     vdd     vdd     vss     sw
Vhigh   a_off   0       0.75
Vlow    b_off   0       0.25

* ----------------------------------------------------------------------------
* swn: closed, 1 mV across
* ----------------------------------------------------------------------------

Xnclose an_on   bn_on   vsw     vss     vss     swn
Vnode   an_on   0       {vcmi}
Vdropn  bn_on   an_on   1m

* ----------------------------------------------------------------------------
* swn: opening onto 0.25 pF at vcmi
* ----------------------------------------------------------------------------

* The summing-node resets open as rst falls, and rstb rises at the same
* instant, as enb does here.
Bensw   ensw    0       v = v(en)*v(vsw)/{vdd}
Benbsw  enbsw   0       v = v(enb)*v(vsw)/{vdd}
Xnopen  an_inj  bn_inj  ensw    enbsw   vss     swn
Vsourcn an_inj  0       {vcmi}
Choldn  bn_inj  0       0.25p

* The top-plate switches open on an early phase, and clkgen makes each early
* phase from its complement through one inverter, so the early complement
* rises about 1 ns before the phase falls (200 fF on each line, ss_cold).
* Their dummies therefore take the late complement, which rises about 7 ns
* after the early phase falls. Both orders are driven with 1 ns edges.
Venf    enf     0       pwl(0 {vdd} 1.001u {vdd} 1.002u 0)
Venbe   enbe    0       pwl(0 0     1u     0     1.001u {vdd})
Venbl   enbl    0       pwl(0 0     1.009u 0     1.010u {vdd})

Benfsw  enfsw   0       v = v(enf)*v(vsw)/{vdd}
Benbesw enbesw  0       v = v(enbe)*v(vsw)/{vdd}
Benblsw enblsw  0       v = v(enbl)*v(vsw)/{vdd}

Xnopene an_inje bn_inje enfsw   enbesw  vss     swn
Vsourne an_inje 0       {vcmi}
Cholde  bn_inje 0       0.25p

Xnopenl an_injl bn_injl enfsw   enblsw  vss     swn
Vsourll an_injl 0       {vcmi}
Choldll bn_injl 0       0.25p

* ----------------------------------------------------------------------------
* swn: open across vcmi's range, both ways
* ----------------------------------------------------------------------------

Xnoffu  an_offu bn_offu vss     vsw     vss     swn
Vhighu  an_offu 0       0.35
Vlowu   bn_offu 0       0.20

Xnoffd  an_offd bn_offd vss     vsw     vss     swn
Vlowd   an_offd 0       0.20
Vhighd  bn_offd 0       0.35

* ----------------------------------------------------------------------------
* swn: gate current into a node held at vcmi
* ----------------------------------------------------------------------------
* Both sides of each switch are joined and held by one source. The switch
* with every gate at vss is the reference, whose source carries the same
* junction leakage and rshunt draw, so each difference is gate current alone.

Xngon   ig_on   ig_on   vsw     vss     vss     swn
Vigon   ig_on   0       {vcmi}
Xngdum  ig_dum  ig_dum  vss     vsw     vss     swn
Vigdum  ig_dum  0       {vcmi}
Xngvdd  ig_vdd  ig_vdd  vdd     vss     vss     swn
Vigvdd  ig_vdd  0       {vcmi}
Xngoff  ig_off  ig_off  vss     vss     vss     swn
Vigoff  ig_off  0       {vcmi}

* ----------------------------------------------------------------------------
* rshunt references
* ----------------------------------------------------------------------------
* rshunt draws v/rshunt from every node, 0.2 to 0.35 pA here, which is as
* large as the leakage. A bare source at each held voltage measures that
* draw, and it is subtracted from the held side's current.

Vref25  ref25   0       0.25
Vref20  ref20   0       0.20
Vref35  ref35   0       0.35

.save i(vdrop) i(vdropn) i(vlow) i(vlowu) i(vhighd) i(vref25) i(vref20) i(vref35)
+     i(vigon) i(vigdum) i(vigvdd) i(vigoff)
+     v(b_inj) v(b_injl) v(bn_inj) v(bn_inje) v(bn_injl)

.control

* ----------------------------------------------------------------------------
* On-resistance
* ----------------------------------------------------------------------------

dc Vsignal 0.15 0.85 0.005
let ron_kohm = 1e-3/abs(i(vdrop))/1e3
meas dc ron_max_kohm max ron_kohm > /dev/null
meas dc ron_min_kohm min ron_kohm > /dev/null
print ron_max_kohm ron_min_kohm

* Ron times the largest ladder capacitor, 4 pF
dc Vnode 0.20 0.35 0.005
let ronn_kohm = 1e-3/abs(i(vdropn))/1e3
meas dc ronn_max_kohm max ronn_kohm > /dev/null
meas dc ronn_min_kohm min ronn_kohm > /dev/null
let ronn_rc_us = ronn_max_kohm*1e3*4e-12*1e6
print ronn_max_kohm ronn_min_kohm ronn_rc_us

* ----------------------------------------------------------------------------
* Open leakage into the low side
* ----------------------------------------------------------------------------

op
let leak_pa = abs(i(vlow) - i(vref25))*1e12
let leakn_up = abs(i(vlowu) - i(vref20))*1e12
let leakn_down = abs(i(vhighd) - i(vref35))*1e12
let leakn_pa = leakn_up + (leakn_down - leakn_up)*(leakn_down gt leakn_up)
print leak_pa leakn_pa

* closed from vsw, dummies on from vsw, closed from vdd
let igate_on_pa    = (i(vigon) - i(vigoff))*1e12
let igate_dummy_pa = (i(vigdum) - i(vigoff))*1e12
let igate_vdd_pa   = (i(vigvdd) - i(vigoff))*1e12
print igate_on_pa igate_dummy_pa igate_vdd_pa

* ----------------------------------------------------------------------------
* Injected charge
* ----------------------------------------------------------------------------
* The held voltage is read 0.1 us after the edge, so that leakage adds
* less than 1e-3 fC.

tran 1n 1.2u
meas tran sw_before   find v(b_inj)   at=0.9u > /dev/null
meas tran sw_after    find v(b_inj)   at=1.1u > /dev/null
meas tran swl_before  find v(b_injl)  at=0.9u > /dev/null
meas tran swl_after   find v(b_injl)  at=1.1u > /dev/null
meas tran swn_before  find v(bn_inj)  at=0.9u > /dev/null
meas tran swn_after   find v(bn_inj)  at=1.1u > /dev/null
meas tran swne_before find v(bn_inje) at=0.9u > /dev/null
meas tran swne_after  find v(bn_inje) at=1.1u > /dev/null
meas tran swnl_before find v(bn_injl) at=0.9u > /dev/null
meas tran swnl_after  find v(bn_injl) at=1.1u > /dev/null
let qinj_fc        = (sw_after - sw_before)*0.25e-12/1e-15
let qinj_vcmi_fc   = (swl_after - swl_before)*0.25e-12/1e-15
let qinjn_fc       = (swn_after - swn_before)*0.25e-12/1e-15
let qinjn_early_fc = (swne_after - swne_before)*0.25e-12/1e-15
let qinjn_late_fc  = (swnl_after - swnl_before)*0.25e-12/1e-15
print qinj_fc qinj_vcmi_fc qinjn_fc qinjn_early_fc qinjn_late_fc
.endc

.end
