* ============================================================================
* ota_positions.sp  --  gain and supply coupling of each ladder OTA
* ============================================================================

* The title line and the includes of the header and cells are put above
* this text when the deck is written.

Vdd     vdd     0       dc {vdd} ac 0

* side of a square cap_cmim, 1.5 fF/um^2 and 40 aF/um of edge
.func side(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}

* ----------------------------------------------------------------------------
* One ladder position in its integrating phase
* ----------------------------------------------------------------------------

* The same fixture as the integrating-phase stages of the ota_loop
* testbench, without its current injections. Its voltage sources at the
* output pins carry the differential drive.
.subckt stage vdd p1 p1b p2 p2b ca=1p csum=0 cload=0 filter=0

Ibias   vdd     ibias   1u
Xbias   vdd     0       ibias   vbp     vbpc    vbnc    vbn     vcmi    vcmo    bias
Vsupply vdd     vdda    0
Xota    vdda    0       inp     inn     ap      an      vbp     vbpc    vbnc    vbn
+       vcmo    p1      p1b     p2      p2b     0       vdd     ota

* differential drive at the output pins
Vzp     bp      ap      dc 0 ac 0
Vzn     bn      an      dc 0 ac 0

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

* DC fixtures, open at every frequency analysed
Efp     fp      inn     vcmo    vcmi    1
Lfp     bp      fp      1e12
Efn     fn      inp     vcmo    vcmi    1
Lfn     bn      fn      1e12
Esense  average 0       poly(2) ap 0 an 0 0 0.5 0.5
Lsense  average xota.sense      1e12

.nodeset v(ap)=0.5 v(an)=0.5 v(inp)=0.27 v(inn)=0.27
.ends stage

*       p1  p1b p2  p2b
XSv1    vdd vdd 0   0   vdd  stage ca=2.74p csum=2.84p cload=1.68p
XSi2    vdd 0   vdd vdd 0    stage ca=2.17p csum=0.51p cload=1.46p
XSv3    vdd vdd 0   0   vdd  stage ca=4.07p csum=2.76p cload=3.10p
XSi4    vdd 0   vdd vdd 0    stage ca=3.29p csum=0.71p cload=1.04p
XSv5    vdd vdd 0   0   vdd  stage ca=2.51p csum=1.80p cload=0.50p filter=1

.control
set positions = ( v1 i2 v3 i4 v5 )

* The writer replaces the file name below with one of its own for each run,
* so that the nominal operating point can start the mismatched runs.
op
print all > @operating_point@

* ----------------------------------------------------------------------------
* Differential drive at 1 Hz and at the ripple frequency
* ----------------------------------------------------------------------------

foreach s $positions
  alter @v.xs{$s}.vzp[acmag] = 0.5
  alter @v.xs{$s}.vzn[acmag] = -0.5
end

ac lin 1 1 1
foreach s $positions
  let dc_out_{$s} = v(xs{$s}.ap) - v(xs{$s}.an)
  let dc_in_{$s} = v(xs{$s}.inp) - v(xs{$s}.inn)
  print dc_out_{$s} dc_in_{$s}
end

ac lin 1 201.6 201.6
foreach s $positions
  let drive_out_{$s} = v(xs{$s}.ap) - v(xs{$s}.an)
  let drive_in_{$s} = v(xs{$s}.inp) - v(xs{$s}.inn)
  print drive_out_{$s} drive_in_{$s}
end

* ----------------------------------------------------------------------------
* 1 V on the supply at the ripple frequency
* ----------------------------------------------------------------------------

foreach s $positions
  alter @v.xs{$s}.vzp[acmag] = 0
  alter @v.xs{$s}.vzn[acmag] = 0
end
alter vdd acmag = 1

ac lin 1 201.6 201.6
foreach s $positions
  let supply_out_{$s} = v(xs{$s}.ap) - v(xs{$s}.an)
  let supply_in_{$s} = v(xs{$s}.inp) - v(xs{$s}.inn)
  print supply_out_{$s} supply_in_{$s}
end
.endc

.end
