* ============================================================================
* drive.inc  --  bias, clock and reset of the channel benches
* ============================================================================
* The channel starts from its operating point at full supply with rst_n
* low and is released at trelease, 4 us into a clock phase. Its clk pin
* takes node clock of clock.inc.

.param trelease = 500u
.param tclock   = {1/8064}
.csparam release_time = {trelease}
.csparam clock_period = {tclock}

vsupply  rail    0 {vdd}
ibias    vdd ibias 1u
.include clock.inc
vreset   rst_n   0 pwl(0 0 {trelease} 0 {trelease + 20n} {vdd})
