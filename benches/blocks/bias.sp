bias block testbench
* ============================================================================
* bias.sp  --  levels, supply rejection and kick settling of bias
* ============================================================================

* The bias outputs drive only gates of the OTAs and the comparator, so they
* carry no load current here. The kicks stand in for the ladder's switched
* capacitors on vcmi and vcmo, and for a switch line charging from vsw.

Vdd     vdd     0       dc {vdd} ac 0 pwl(0 0 100u {vdd})
Ibias   vdd     ibias   dc 1u pwl(0 0 100u 1u)
Xbias   vdd     0       ibias   vbp     vbpc    vbnc    vbn     vcmi    vcmo    vsw     bias

* ----------------------------------------------------------------------------
* Kicks: 1 pF held at 0 V, then switched onto the reference
* ----------------------------------------------------------------------------

* Kicks at 200 us on vcmi, 250 us on vcmo and 275 us on vsw, the times that
* the control section measures from. The vsw kick is 100 fF, a phase line
* with its swn gates.
Ckin    kin     0       1p
Xholdi  kin     0       hin     hinb    vdd     0       sw
Xkicki  kin     vcmi    kiin    kiinb   vdd     0       sw
Vhin    hin     0       dc {vdd} pwl(0 0 100u {vdd} 199.90u {vdd} 199.92u 0)
Vhinb   hinb    0       dc 0     pwl(0 0 199.90u 0 199.92u {vdd})
Vkiin   kiin    0       dc 0     pwl(0 0 200u 0 200.02u {vdd})
Vkiinb  kiinb   0       dc {vdd} pwl(0 0 100u {vdd} 200u {vdd} 200.02u 0)

Ckout   kout    0       1p
Xholdo  kout    0       hout    houtb   vdd     0       sw
Xkicko  kout    vcmo    kiout   kioutb  vdd     0       sw
Vhout   hout    0       dc {vdd} pwl(0 0 100u {vdd} 249.90u {vdd} 249.92u 0)
Vhoutb  houtb   0       dc 0     pwl(0 0 249.90u 0 249.92u {vdd})
Vkiout  kiout   0       dc 0     pwl(0 0 250u 0 250.02u {vdd})
Vkioutb kioutb  0       dc {vdd} pwl(0 0 100u {vdd} 250u {vdd} 250.02u 0)

Cksw    ksw     0       0.1p
Xholds  ksw     0       hsw     hswb    vdd     0       sw
Xkicks  ksw     vsw     kisw    kiswb   vdd     0       sw
Vhsw    hsw     0       dc {vdd} pwl(0 0 100u {vdd} 274.90u {vdd} 274.92u 0)
Vhswb   hswb    0       dc 0     pwl(0 0 274.90u 0 274.92u {vdd})
Vkisw   kisw    0       dc 0     pwl(0 0 275u 0 275.02u {vdd})
Vkiswb  kiswb   0       dc {vdd} pwl(0 0 100u {vdd} 275u {vdd} 275.02u 0)

.save v(vbp) v(vbpc) v(vbnc) v(vbn) v(vcmi) v(vcmo) v(vsw) i(vdd)

.control

* ----------------------------------------------------------------------------
* Supply rejection of the references at the ripple frequency
* ----------------------------------------------------------------------------

op
alter vdd acmag = 1
ac lin 1 201.6 201.6
let vcmo_psr_db = db(v(vcmo))
let vcmi_psr_db = db(v(vcmi))
let vsw_psr_db  = db(v(vsw))
set supply_run = $curplot

* ----------------------------------------------------------------------------
* Start-up from the supply ramp, levels, then the two kicks
* ----------------------------------------------------------------------------

tran 20n 300u 0 20n
let t = time
let points = length(t)
let vo = v(vcmo)
let vi = v(vcmi)
let vs = v(vsw)

* levels 10 us before the first kick
let k = 0
while t[k] lt 190e-6
  let k = k + 1
end
let level = v(vbp)
let vbp_v = level[k]
let level = v(vbpc)
let vbpc_v = level[k]
let level = v(vbnc)
let vbnc_v = level[k]
let level = v(vbn)
let vbn_v = level[k]
let vcmi_v = vi[k]
let vcmo_v = vo[k]
let vsw_v  = vs[k]
let level = -i(vdd)*1e6
let current_ua = level[k]

* Start-up ends when vcmo last leaves 1 mV of its level before the kicks.
let startup_us = 0
let k = 0
while t[k] lt 190e-6
  if abs(vo[k] - vcmo_v) gt 1e-3
    let startup_us = t[k]*1e6
  end
  let k = k + 1
end

* Each settling time runs from its kick to the last sample more than 1 mV
* away, and reaches the next kick when the reference never comes back.
let kick_settle_us = 0
let vcmo_kick_settle_us = 0
let vsw_kick_settle_us = 0
let vsw_kick_drop_mv = 0
let k = 0
while k lt points
  if t[k] ge 200e-6
    if t[k] lt 250e-6
      if abs(vi[k] - vcmi_v) gt 1e-3
        let kick_settle_us = (t[k] - 200e-6)*1e6
      end
    end
    if t[k] ge 250e-6 & t[k] lt 275e-6
      if abs(vo[k] - vcmo_v) gt 1e-3
        let vcmo_kick_settle_us = (t[k] - 250e-6)*1e6
      end
    end
    if t[k] ge 275e-6
      if abs(vs[k] - vsw_v) gt 1e-3
        let vsw_kick_settle_us = (t[k] - 275e-6)*1e6
      end
      if (vsw_v - vs[k])*1e3 gt vsw_kick_drop_mv
        let vsw_kick_drop_mv = (vsw_v - vs[k])*1e3
      end
    end
  end
  let k = k + 1
end

let vcmo_psr_db = {$supply_run}.vcmo_psr_db
let vcmi_psr_db = {$supply_run}.vcmi_psr_db
let vsw_psr_db  = {$supply_run}.vsw_psr_db
print vbp_v vbpc_v vbnc_v vbn_v vcmi_v vcmo_v vsw_v current_ua
print vcmo_psr_db vcmi_psr_db vsw_psr_db startup_us kick_settle_us vcmo_kick_settle_us
print vsw_kick_drop_mv vsw_kick_settle_us
.endc

.end
