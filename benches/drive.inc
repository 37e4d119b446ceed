* ============================================================================
* drive.inc  --  bias, clock and reset of the channel benches
* ============================================================================
* The supply ramps in 100 us and rst_n is released 0.5 ms later, at
* trelease; each bench sets its own supply source and stop time.

.param trelease = 600u
.param tclock   = {1/8064}

ibias    vdd ibias pwl(0 0 100u 1u)
vclock   clk 0 pulse(0 {vdd} 0 20n 20n {tclock/2 - 20n} {tclock})
vreset   rst_n 0 pwl(0 0 {trelease} 0 {trelease + 20n} {vdd})
