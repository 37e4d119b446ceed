ota_loop testbench
* ============================================================================
* ota_loop.sp  --  loop gains, gain and supply coupling of ota
* ============================================================================

* The differential loop is broken at the output pins and measured by double
* injection (Middlebrook), which is exact for a single loop. The common-mode
* feedback closes inside the cell, where no pin breaks it, so its loop gain is
* Bode's return ratio of the two top current sources that it controls (xmp1,
* xmp2): a common-mode current i goes into their drains and
* T = y*m/(1 - y*m), where m = v(ctrl)/i and y is their summed gate-to-drain
* transadmittance, gm - j*w*cdg.

Vdd     vdd     0       dc {vdd} ac 0

.include ota_stage.inc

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

* The sensing node is held at the output average, so the operating point
* gives each output common mode at rest against its own vcmo.
op
set op_run = $curplot
let current_ua = 0
let cm_error_mv = 0
foreach s $stages
  let supply = i(v.xs{$s}.vsupply)*1e6
  if supply > current_ua
    let current_ua = supply
  end
  let error = ((v(xs{$s}.ap) + v(xs{$s}.an))/2 - v(xs{$s}.vcmo))*1e3
  if abs(error) > abs(cm_error_mv)
    let cm_error_mv = error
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
  let loop_{$s} = dm_{$s}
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
ac dec 20 1m 1g
set cm_run = $curplot

* y comes from this run's own operating point. The loop gain reaches 1e5 at
* low frequencies, where 1 - y*m is 1e-5: the 0.1 % between two separately
* solved operating points flipped its sign, and leaving out cdg (20 fF
* against a gm of 14 uS in each source) put a false pole near 3 kHz. The
* sweep starts at 1 mHz, where the fixtures of ota_stage.inc still hold the
* operating point, so the sign at its first point is the loop's own at rest.
foreach s $stages
  let m = v(xs{$s}.xota.ctrl)
  let g = @n.xs{$s}.xota.xmp1.nsg13_lv_pmos[gm] + @n.xs{$s}.xota.xmp2.nsg13_lv_pmos[gm]
  let cdg = @n.xs{$s}.xota.xmp1.nsg13_lv_pmos[cdg] + @n.xs{$s}.xota.xmp2.nsg13_lv_pmos[cdg]
  let y = g - j(2*pi*real(frequency)*cdg)
  let cm_{$s} = y*m/(1 - y*m)
  let loop_{$s} = cm_{$s}
end

* ----------------------------------------------------------------------------
* Phase margin and unity-gain frequency of every loop
* ----------------------------------------------------------------------------

* A loop that is positive feedback at its first point or never crosses
* unity gain gets a margin of 0, so that a broken loop fails its row instead
* of voiding the run. Every unity crossing counts, and the worst margin is
* kept. The margin is reduced to -180 to 180 deg, so that a whole turn
* picked up by the continuous phase below the crossing cannot hide it.
foreach run $current_run $cm_run
  setplot $run
  foreach s $stages
    let loop = loop_{$s}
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
          let here = here - 360*floor((here + 180)/360)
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
    let margin_{$s} = margin
    let unity_{$s} = unity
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
  let dm_margin_{$s}_deg = {$current_run}.margin_{$s}
  let cm_margin_{$s}_deg = {$cm_run}.margin_{$s}
  let value = dm_margin_{$s}_deg
  if value < dm_phase_margin_deg
    let dm_phase_margin_deg = value
  end
  let value = cm_margin_{$s}_deg
  if value < cm_phase_margin_deg
    let cm_phase_margin_deg = value
  end
  let value = {$current_run}.unity_{$s}/1e3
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
let cm_error_mv = {$op_run}.cm_error_mv
print dm_phase_margin_deg cm_phase_margin_deg a0_db gbw_khz supply_coupling_db current_ua
print cm_error_mv
.endc

.end
