* ============================================================================
* ota_stage.inc  --  one ladder OTA position with its fixtures
* ============================================================================
* Included by benches/ota_loop.sp and by the model's OTA deck. The
* injection sources stay at 0 unless a run drives them.

* side of a square cap_cmim, 1.5 fF/um^2 and 40 aF/um of edge
.func side(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}

* ----------------------------------------------------------------------------
* One ladder position: bias, OTA, capacitors, fixtures and probes
* ----------------------------------------------------------------------------

.subckt stage vdd p1 p1b p2 p2b ca=1p csum=0 cload=0 filter=0

Ibias   vdd     ibias   1u
Xbias   vdd     0       ibias   vbp     vbpc    vbnc    vbn     vcmi    vcmo    vsw     bias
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
