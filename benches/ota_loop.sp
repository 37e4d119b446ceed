ota_loop testbench
* ============================================================================
* ota_loop.sp  --  loop gains, gain and supply coupling of ota
* ============================================================================

* The differential loop is broken at the output pins and measured by double
* injection (Middlebrook), which is exact for a single loop. The common-mode
* feedback closes inside the cell, where no pin breaks it, so its loop gain is
* Bode's return ratio of the two top current sources that it controls (xmp1,
* xmp2): a common-mode current i goes into their drains and
* T = g*m/(1 - g*m), where m = v(ctrl)/i and g is their summed gm.

Vdd     vdd     0       dc {vdd} ac 0

* side of a square cap_cmim, 1.5 fF/um^2 and 40 aF/um of edge
.func side(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}

* ----------------------------------------------------------------------------
* One ladder position: bias, OTA, capacitors, fixtures and probes
* ----------------------------------------------------------------------------

.subckt stage vdd p1 p1b p2 p2b ca=1p csum=0 cload=0 filter=0

Ibias   vdd     ibias   1u
Xbias   vdd     0       ibias   vbp     vbpc    vbnc    vbn     vcmi    vcmo    bias
Vsupply vdd     vdda    0
Xota    vdda    0       inp     inn     ap      an      vbp     vbpc    vbnc    vbn
+       vcmo    p1      p1b     p2      p2b     0       vdd     ota

* loop break at the output pins
Vzp     bp      ap      dc 0 ac 0
Vzn     bn      an      dc 0 ac 0
Izp     0       bp      dc 0 ac 0
Izn     0       bn      dc 0 ac 0

* common-mode injection at the controlled sources
Icp     0       xota.topp       dc 0 ac 0
Icn     0       xota.topn       dc 0 ac 0

* integrating capacitors, output to the opposite summing node
XCAp    bp      inn     cap_cmim w={side(ca)}    l={side(ca)}    m=1
XCAn    bn      inp     cap_cmim w={side(ca)}    l={side(ca)}    m=1

.if (csum > 0)
XCsp    inp     0       cap_cmim w={side(csum)}  l={side(csum)}  m=1
XCsn    inn     0       cap_cmim w={side(csum)}  l={side(csum)}  m=1
.endif

.if (cload > 0)
XClp    bp      0       cap_cmim w={side(cload)} l={side(cload)} m=1
XCln    bn      0       cap_cmim w={side(cload)} l={side(cload)} m=1
.endif

* bottom plates and wiring, estimated
Cwop    bp      0       {0.05*(ca+cload) + 20f}
Cwon    bn      0       {0.05*(ca+cload) + 20f}
Cwip    inp     0       {0.05*(ca+csum) + 20f}
Cwin    inn     0       {0.05*(ca+csum) + 20f}

* smoothing RC behind the last integrator, with the comparator's wiring
.if (filter > 0)
Xsmooth bp      bn      smp     smn     0       smooth
Cwsp    smp     0       10f
Cwsn    smn     0       10f
.endif

* DC fixtures, open at every frequency analysed. The summing nodes sit
* vcmo - vcmi below the outputs, where the ladder's charge holds them, and
* the sensing node of the common-mode feedback sits at the output average,
* where its switched capacitors hold it.
Efp     fp      inn     vcmo    vcmi    1
Lfp     bp      fp      1e12
Efn     fn      inp     vcmo    vcmi    1
Lfn     bn      fn      1e12
Esense  average 0       poly(2) ap 0 an 0 0 0.5 0.5
Lsense  average xota.sense      1e12

* Starting values near the common modes let the operating point converge
* even when the common-mode feedback is broken.
.nodeset v(ap)=0.5 v(an)=0.5 v(inp)=0.27 v(inn)=0.27
.ends stage

* ----------------------------------------------------------------------------
* Integrating and holding phase of each position
* ----------------------------------------------------------------------------

*       p1  p1b p2  p2b
XSv1i   vdd vdd 0   0   vdd  stage ca=2.74p csum=2.84p cload=1.68p
XSv1h   vdd 0   vdd vdd 0    stage ca=2.74p csum=1.52p cload=1.68p
XSi2i   vdd 0   vdd vdd 0    stage ca=2.17p csum=0.51p cload=1.46p
XSi2h   vdd vdd 0   0   vdd  stage ca=2.17p csum=0     cload=0
XSv3i   vdd vdd 0   0   vdd  stage ca=4.07p csum=2.76p cload=3.10p
XSv3h   vdd 0   vdd vdd 0    stage ca=4.07p csum=1.68p cload=2.38p
XSi4i   vdd 0   vdd vdd 0    stage ca=3.29p csum=0.71p cload=1.04p
XSi4h   vdd vdd 0   0   vdd  stage ca=3.29p csum=0     cload=0
XSv5i   vdd vdd 0   0   vdd  stage ca=2.51p csum=1.80p cload=0.50p filter=1
XSv5h   vdd 0   vdd vdd 0    stage ca=2.26p csum=0.87p cload=0.25p filter=1

.control
set stages = ( v1i v1h i2i i2h v3i v3h i4i i4h v5i v5h )

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
set op_run = $curplot
let current_ua = 0
foreach s $stages
  let supply = i(v.xs{$s}.vsupply)*1e6
  if supply > current_ua
    let current_ua = supply
  end
  let g_{$s} = @n.xs{$s}.xota.xmp1.nsg13_lv_pmos[gm] + @n.xs{$s}.xota.xmp2.nsg13_lv_pmos[gm]
end

* ----------------------------------------------------------------------------
* Differential loop: voltage, then current injection
* ----------------------------------------------------------------------------

foreach s $stages
  alter @v.xs{$s}.vzp[acmag] = 0.5
  alter @v.xs{$s}.vzn[acmag] = -0.5
end
ac dec 20 1 1g
set voltage_run = $curplot
foreach s $stages
  let tv_{$s} = -(v(xs{$s}.ap) - v(xs{$s}.an))/(v(xs{$s}.bp) - v(xs{$s}.bn))
  let gain_{$s} = (v(xs{$s}.ap) - v(xs{$s}.an))/(v(xs{$s}.inp) - v(xs{$s}.inn))
end

foreach s $stages
  alter @v.xs{$s}.vzp[acmag] = 0
  alter @v.xs{$s}.vzn[acmag] = 0
  alter @i.xs{$s}.izp[acmag] = 0.5
  alter @i.xs{$s}.izn[acmag] = -0.5
end
ac dec 20 1 1g
set current_run = $curplot
foreach s $stages
  let returned = -(i(v.xs{$s}.vzp) - i(v.xs{$s}.vzn))
  let ti = -returned/(returned + 1)
  let dm_{$s} = ({$voltage_run}.tv_{$s}*ti - 1)/({$voltage_run}.tv_{$s} + ti + 2)
end

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------

foreach s $stages
  alter @i.xs{$s}.izp[acmag] = 0
  alter @i.xs{$s}.izn[acmag] = 0
  alter @i.xs{$s}.icp[acmag] = 0.5
  alter @i.xs{$s}.icn[acmag] = 0.5
end
ac dec 20 1 1g
set cm_run = $curplot

* g comes from this run's own operating point. With a loop gain near 2,000
* at 1 Hz, 1 - g*m is 5e-4, and the 0.1 % between two separately solved
* operating points flipped its sign at slow, cold and 1.32 V.
foreach s $stages
  let m = v(xs{$s}.xota.ctrl)
  let g = @n.xs{$s}.xota.xmp1.nsg13_lv_pmos[gm] + @n.xs{$s}.xota.xmp2.nsg13_lv_pmos[gm]
  let cm_{$s} = g*m/(1 - g*m)
end

* ----------------------------------------------------------------------------
* Phase margin and unity-gain frequency of every loop
* ----------------------------------------------------------------------------

* A loop that is positive feedback at 1 Hz or never crosses unity gain gets
* a margin of 0, so that a broken loop fails its row instead of voiding the
* run. Every unity crossing counts, and the worst margin is kept.
setplot $current_run
foreach s $stages
  let cm_{$s} = {$cm_run}.cm_{$s}
end
foreach kind dm cm
  foreach s $stages
    let loop = {$kind}_{$s}
    let magnitude = abs(loop) + 1e-30
    let phase = cph(loop)*180/pi
    let hertz = real(frequency)
    let points = length(magnitude)
    let margin = 1000
    let crossings = 0
    let unity = 0
    if real(loop[0]) > 0
      let k = 0
      while k < points - 1
        let above = magnitude[k] ge 1
        let below = magnitude[k+1] lt 1
        if above = below
          let x = ln(magnitude[k])/(ln(magnitude[k]) - ln(magnitude[k+1]))
          let here = 180 + phase[k] + x*(phase[k+1] - phase[k])
          if here < margin
            let margin = here
          end
          if crossings = 0
            let unity = exp(ln(hertz[k]) + x*(ln(hertz[k+1]) - ln(hertz[k])))
          end
          let crossings = crossings + 1
        end
        let k = k + 1
      end
    end
    if crossings = 0
      let margin = 0
    end
    let {$kind}_margin_{$s} = margin
    let {$kind}_unity_{$s} = unity
  end
end

* ----------------------------------------------------------------------------
* Supply coupling at the ripple frequency, referred to the input
* ----------------------------------------------------------------------------

foreach s $stages
  alter @i.xs{$s}.icp[acmag] = 0
  alter @i.xs{$s}.icn[acmag] = 0
end
alter vdd acmag = 1
ac lin 1 201.6 201.6
set supply_run = $curplot

alter vdd acmag = 0
foreach s $stages
  alter @v.xs{$s}.vzp[acmag] = 0.5
  alter @v.xs{$s}.vzn[acmag] = -0.5
end
ac lin 1 201.6 201.6

* The OTA obeys out = gain*(in + coupled*vdd) in both runs. The floor of
* -300 dB keeps the logarithm defined when the circuit is exactly symmetric.
let coupling = 1e-15
foreach s $stages
  let gain = (v(xs{$s}.ap) - v(xs{$s}.an))/(v(xs{$s}.inp) - v(xs{$s}.inn))
  let out = {$supply_run}.v(xs{$s}.ap) - {$supply_run}.v(xs{$s}.an)
  let in = {$supply_run}.v(xs{$s}.inp) - {$supply_run}.v(xs{$s}.inn)
  let coupled = abs(out/gain - in)
  if coupled > coupling
    let coupling = coupled
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let dm_phase_margin_deg = 1000
let cm_phase_margin_deg = 1000
let gbw_khz = 1e12
let a0_db = 1000
foreach s $stages
  let dm_margin_{$s}_deg = {$current_run}.dm_margin_{$s}
  let cm_margin_{$s}_deg = {$current_run}.cm_margin_{$s}
  let value = dm_margin_{$s}_deg
  if value < dm_phase_margin_deg
    let dm_phase_margin_deg = value
  end
  let value = cm_margin_{$s}_deg
  if value < cm_phase_margin_deg
    let cm_phase_margin_deg = value
  end
  let value = {$current_run}.dm_unity_{$s}/1e3
  if value < gbw_khz
    let gbw_khz = value
  end
  let value = db({$voltage_run}.gain_{$s}[0])
  if value < a0_db
    let a0_db = value
  end
  print dm_margin_{$s}_deg cm_margin_{$s}_deg
end
let supply_coupling_db = db(coupling)
let current_ua = {$op_run}.current_ua
print dm_phase_margin_deg cm_phase_margin_deg a0_db gbw_khz supply_coupling_db current_ua
.endc

.end
