clkgen block testbench
* ============================================================================
* clkgen.sp  --  phase timing, edges, power and solver cost of clkgen
* ============================================================================

.param period = 124.008u

Vdd     vdd     0       {vdd}
Vss     vss     0       0

* The switch lines swing to vsw, which bias makes from the bench current.
* clkgen's own supply current runs through Vcell.
Ibias   vdd     ibias   1u
Xbias   vdd     vss     ibias   vbp     vbpc    vbnc    vbn     vcmi    vcmo    vsw     bias
Vcell   vdd     vddcell 0

* ----------------------------------------------------------------------------
* Clock and reset, 20 ns edges
* ----------------------------------------------------------------------------
* The cost run clocks the cell at 8.064 kHz with only the solver's own step
* control; the timing run then clocks it at 2 MHz with a 20 ps step limit,
* so that every edge is resolved. The gaps come from gate delays alone, so the
* clock rate does not move them.

Vclk    clk     0       pulse(0 {vdd} 40u 20n 20n {period/2-20n} {period})
Vreset  rst_n   0       pwl(0 {vdd} 0.1u {vdd} 0.12u 0 0.25u 0 0.27u {vdd})

Xclock  vddcell vsw vss clk rst_n p1 p1b p2 p2b p1e p1eb p2e p2eb p1d p2d
+       rst rstb rsts rstsb clkgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

Cp1     p1      0       200f
Cp1b    p1b     0       200f
Cp2     p2      0       200f
Cp2b    p2b     0       200f
Cp1eb   p1eb    0       200f
Cp2eb   p2eb    0       200f
Crst    rst     0       150f
Crstb   rstb    0       150f

* Lines on vsw, twice their estimated load of wiring and swn gates
Cp1e    p1e     0       100f
Cp2e    p2e     0       100f
Cp1d    p1d     0       100f
Cp2d    p2d     0       100f
Crsts   rsts    0       100f
Crstsb  rstsb   0       100f

.save v(vdd) i(vcell) v(vsw) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e)
+     v(p2eb) v(p1d) v(p2d) v(rst) v(rstb) v(rsts) v(rstsb)
+     v(xclock.clock_b) v(xclock.enable1) v(xclock.enable2) v(xclock.pull_up1)
+     v(xclock.pull_up2) v(xclock.lead1) v(xclock.lead2) v(xclock.lead1_n)
+     v(xclock.lead2_n) v(xclock.late1_b) v(xclock.late2_b) v(xclock.hold1_d)
+     v(xclock.hold2_d) v(xclock.hold1_p) v(xclock.hold2_p) v(xclock.hold1)
+     v(xclock.hold2) v(xclock.reset) v(xclock.reset_b)

.control

* ----------------------------------------------------------------------------
* Cost run at 8.064 kHz
* ----------------------------------------------------------------------------
* The step limit is 10 us, so between clock edges the truncation-error
* control alone sets the step and the count comes from the cell's own
* switching.

tran 10u 420u 0 10u

let supply_power = v(vdd)*i(vcell)
meas tran power avg supply_power from=39u to=411.024u > /dev/null
let power_uw = power*1e6
print power_uw

* The count is read by measure.iterations, the bench's post script.
let clock_periods = time[length(time)-1]/124.008e-6
rusage traniter > traniter.txt
echo "clock periods = $&clock_periods" >> traniter.txt

* ----------------------------------------------------------------------------
* Timing run
* ----------------------------------------------------------------------------

let level      = v(vdd)[0]
let fast_width = 0.5e-6/2 - 20e-9
alter @vclk[pulse] = [ 0 $&level 0.4e-6 20e-9 20e-9 $&fast_width 0.5e-6 ]
tran 10p 2.2u 0 20p

let half       = 0.5*v(vdd)[0]
let low        = 0.1*v(vdd)[0]
let high       = 0.9*v(vdd)[0]

* Lines on vsw are read as a share of vsw, which sags at this clock rate
* because its 2 uA refills the lines more slowly than they switch.
foreach signal p1e p2e p1d p2d rsts rstsb
  let rel_$signal = v($signal)/v(vsw)
end
let period     = 0.5e-6
let first_edge = 0.4e-6

* ----------------------------------------------------------------------------
* Phase edges over three periods after release
* ----------------------------------------------------------------------------

* Each window opens 0.1 us before a rising clock edge, so it holds the end of
* phase 2, all of phase 1 and the start of the next phase 2, in that order.
* A complement output is on while low.
* Crossings are measured from the clock edge that causes them. A measure
* result keeps only seven digits, so an absolute time near 100 us would be
* rounded to 0.1 ns.
let gap       = 1
let lead      = 1
let order     = 1
let dummy_lag = 1
let k = 0
while k < 3
  let rise_edge = first_edge + k*period
  let fall_edge = rise_edge + period/2
  let start     = rise_edge - 0.1e-6

  foreach signal p1
    unlet on off
    meas tran on  trig at=$&rise_edge targ v($signal) val=$&half rise=1 td=$&start > /dev/null
    meas tran off trig at=$&fall_edge targ v($signal) val=$&half fall=1 td=$&start > /dev/null
    let on_$signal  = on
    let off_$signal = off
  end
  foreach signal p1e
    unlet on off
    meas tran on  trig at=$&rise_edge targ rel_$signal val=0.5 rise=1 td=$&start > /dev/null
    meas tran off trig at=$&fall_edge targ rel_$signal val=0.5 fall=1 td=$&start > /dev/null
    let on_$signal  = on
    let off_$signal = off
  end
  foreach signal p1b p1eb
    unlet on off
    meas tran on  trig at=$&rise_edge targ v($signal) val=$&half fall=1 td=$&start > /dev/null
    meas tran off trig at=$&fall_edge targ v($signal) val=$&half rise=1 td=$&start > /dev/null
    let on_$signal  = on
    let off_$signal = off
  end
  foreach signal p2
    unlet on off
    meas tran on  trig at=$&fall_edge targ v($signal) val=$&half rise=1 td=$&start > /dev/null
    meas tran off trig at=$&rise_edge targ v($signal) val=$&half fall=1 td=$&start > /dev/null
    let on_$signal  = on
    let off_$signal = off
  end
  foreach signal p2e
    unlet on off
    meas tran on  trig at=$&fall_edge targ rel_$signal val=0.5 rise=1 td=$&start > /dev/null
    meas tran off trig at=$&rise_edge targ rel_$signal val=0.5 fall=1 td=$&start > /dev/null
    let on_$signal  = on
    let off_$signal = off
  end
  foreach signal p2b p2eb
    unlet on off
    meas tran on  trig at=$&fall_edge targ v($signal) val=$&half fall=1 td=$&start > /dev/null
    meas tran off trig at=$&rise_edge targ v($signal) val=$&half rise=1 td=$&start > /dev/null
    let on_$signal  = on
    let off_$signal = off
  end

  * A dummy line rises once its switch's early phase has fallen.
  unlet rise
  meas tran rise trig at=$&fall_edge targ rel_p1d val=0.5 rise=1 td=$&start > /dev/null
  if rise - off_p1e < dummy_lag
    let dummy_lag = rise - off_p1e
  end
  unlet rise
  meas tran rise trig at=$&rise_edge targ rel_p2d val=0.5 rise=1 td=$&start > /dev/null
  if rise - off_p2e < dummy_lag
    let dummy_lag = rise - off_p2e
  end

  let first_on1 = 1
  let last_off1 = -1
  foreach signal p1 p1e p1b p1eb
    if on_$signal < first_on1
      let first_on1 = on_$signal
    end
    if off_$signal > last_off1
      let last_off1 = off_$signal
    end
  end
  let first_on2 = 1
  let last_off2 = -1
  foreach signal p2 p2e p2b p2eb
    if on_$signal < first_on2
      let first_on2 = on_$signal
    end
    if off_$signal > last_off2
      let last_off2 = off_$signal
    end
  end

  if first_on1 - last_off2 < gap
    let gap = first_on1 - last_off2
  end
  if first_on2 - last_off1 < gap
    let gap = first_on2 - last_off1
  end

  let lead_p1   = off_p1 - off_p1e
  let lead_p1b  = off_p1b - off_p1eb
  let lead_p2   = off_p2 - off_p2e
  let lead_p2b  = off_p2b - off_p2eb
  let order_p1  = on_p1 - on_p1e
  let order_p1b = on_p1b - on_p1eb
  let order_p2  = on_p2 - on_p2e
  let order_p2b = on_p2b - on_p2eb
  foreach signal p1 p1b p2 p2b
    if lead_$signal < lead
      let lead = lead_$signal
    end
    if order_$signal < order
      let order = order_$signal
    end
  end

  let k = k + 1
end

* ----------------------------------------------------------------------------
* Slowest 10-90 % edge
* ----------------------------------------------------------------------------

let edge = 0
foreach signal p1 p1b p2 p2b p1eb p2eb rst rstb
  unlet rising falling
  meas tran rising  trig v($signal) val=$&low  rise=1 td=50n targ v($signal) val=$&high rise=1 td=50n > /dev/null
  meas tran falling trig v($signal) val=$&high fall=1 td=50n targ v($signal) val=$&low  fall=1 td=50n > /dev/null
  if rising > edge
    let edge = rising
  end
  if falling > edge
    let edge = falling
  end
end
foreach signal p1e p2e p1d p2d rsts rstsb
  unlet rising falling
  meas tran rising  trig rel_$signal val=0.1 rise=1 td=50n targ rel_$signal val=0.9 rise=1 td=50n > /dev/null
  meas tran falling trig rel_$signal val=0.9 fall=1 td=50n targ rel_$signal val=0.1 fall=1 td=50n > /dev/null
  if rising > edge
    let edge = rising
  end
  if falling > edge
    let edge = falling
  end
end

* ----------------------------------------------------------------------------
* Worst excursion beyond a rail
* ----------------------------------------------------------------------------
* Every output and internal node of the timing run, whose 20 ps steps resolve
* each edge. A node pushed past a rail through a gate-drain capacitance
* forward-biases the drain junctions of its driver.

* A node missing from the record leaves above and below at their marker, and
* the run ends with an error rather than a figure over fewer nodes.
let excursion = -1
let listed    = 0
let read      = 0
foreach node p1 p1b p2 p2b p1eb p2eb rst rstb xclock.clock_b xclock.enable1 xclock.enable2 xclock.pull_up1 xclock.pull_up2 xclock.lead1 xclock.lead2 xclock.lead1_n xclock.lead2_n xclock.late1_b xclock.late2_b xclock.hold1_d xclock.hold2_d xclock.hold1_p xclock.hold2_p xclock.hold1 xclock.hold2 xclock.reset xclock.reset_b p1e p2e p1d p2d rsts rstsb
  let listed = listed + 1
  let above  = -1e9
  let below  = -1e9
  let above  = vecmax(v($node) - v(vdd))
  let below  = -vecmin(v($node))
  if above > -1e8 & below > -1e8
    let read = read + 1
  end
  if above > excursion
    let excursion = above
    set excursion_node = "$node above vdd"
  end
  if below > excursion
    let excursion = below
    set excursion_node = "$node below vss"
  end
end

* The drivers on vsw have their PMOS drains in a well at vsw.
foreach node p1e p2e p1d p2d rsts rstsb
  let above = vecmax(v($node) - v(vsw))
  if above > excursion
    let excursion = above
    set excursion_node = "$node above vsw"
  end
end
if read < listed
  echo "error: $&read of $&listed nodes read for the excursion beyond a rail"
  quit 1
end
echo "worst excursion beyond a rail: $excursion_node"

let gap_ns        = gap*1e9
let lead_ns       = lead*1e9
let early_rise_ns = order*1e9
let edge_ns       = edge*1e9
let excursion_mv  = excursion*1e3
let dummy_lag_ns  = dummy_lag*1e9
let vsw_v         = v(vsw)[0]
print gap_ns lead_ns early_rise_ns dummy_lag_ns edge_ns excursion_mv vsw_v

.endc

.end
