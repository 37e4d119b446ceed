* ============================================================================
* ota_positions.sp  --  gain, supply coupling and common mode of each OTA
* ============================================================================

* The title line and the includes of the header, the cells and the ladder
* position of benches/ota_stage.inc are put above this text when the deck is
* written. Its drive sources at the output pins carry the differential drive.

Vdd     vdd     0       dc {vdd} ac 0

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

* output common mode at rest, against vcmo
foreach s $positions
  let cm_error_{$s} = (v(xs{$s}.ap) + v(xs{$s}.an))/2 - v(xs{$s}.vcmo)
  print cm_error_{$s}
end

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
