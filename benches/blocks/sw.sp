sw block testbench
* ============================================================================
* sw.sp  --  on-resistance, charge injection and leakage of sw
* ============================================================================

Vdd     vdd     0   {vdd}
Vss     vss     0   0

* ----------------------------------------------------------------------------
* Closed switch, 1 mV across
* ----------------------------------------------------------------------------

Xclosed a_on    b_on    vdd     vss     vdd     vss     sw
Vsignal a_on    0       0.5
Vdrop   b_on    a_on    1m

* ----------------------------------------------------------------------------
* Opening switch onto 0.25 pF at 0.5 V
* ----------------------------------------------------------------------------

* Both gates switch in 5 ns, about as fast as the loaded outputs of clkgen,
* so that less of the channel charge escapes to the source side.
Xopen   a_inj   b_inj   en      enb     vdd     vss     sw
Vsource a_inj   0       0.5
Chold   b_inj   0       0.25p
Ven     en      0       pwl(0 {vdd} 1u {vdd} 1.005u 0)
Venb    enb     0       pwl(0 0     1u 0     1.005u {vdd})

* ----------------------------------------------------------------------------
* Open switch, 0.5 V across
* ----------------------------------------------------------------------------

Xoff    a_off   b_off   vss     vdd     vdd     vss     sw
Vhigh   a_off   0       0.75
Vlow    b_off   0       0.25

.save i(vdrop) i(vlow) v(b_inj) v(a_inj)

.control
dc Vsignal 0.15 0.85 0.005
let ron_kohm = 1e-3/abs(i(vdrop))/1e3
meas dc ron_max_kohm max ron_kohm > /dev/null
meas dc ron_min_kohm min ron_kohm > /dev/null
print ron_max_kohm ron_min_kohm

op
let leak_pa = abs(i(vlow))*1e12
print leak_pa

tran 1n 4u
meas tran held_before find v(b_inj) at=0.9u > /dev/null
meas tran held_after  find v(b_inj) at=3.5u > /dev/null
let qinj_fc = (held_after - held_before)*0.25e-12/1e-15
print qinj_fc
.endc

.end
