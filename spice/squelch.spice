* ============================================================================
* squelch.spice  --  sub-audio channel, top cell
* ============================================================================

.subckt squelch vdd vss inp inn clk rst_n ibias tone

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------

xaa      inp inn filtp filtn vss aa_filter
xladder  vdd vss filtp filtn ladderp laddern vbp vbpc vbnc vbn vcmi vcmo
+        p1 p1b p2 p2b p1e p1eb p2e p2eb p1d p2d rst rstb rsts rstsb ladder
xsmooth  ladderp laddern smoothp smoothn vss smooth
xcmp     vdd vss smoothp smoothn vbn rst tone comparator

* ----------------------------------------------------------------------------
* Clock phases and bias
* ----------------------------------------------------------------------------

xclk     vdd vsw vss clk rst_n p1 p1b p2 p2b p1e p1eb p2e p2eb p1d p2d
+        rst rstb rsts rstsb clkgen
xbias    vdd vss ibias vbp vbpc vbnc vbn vcmi vcmo vsw bias

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Phase lines run the length of the capacitor array (about 300 um).

cw_p1    p1      vss 60f
cw_p1b   p1b     vss 60f
cw_p2    p2      vss 60f
cw_p2b   p2b     vss 60f
cw_p1e   p1e     vss 40f
cw_p1eb  p1eb    vss 40f
cw_p2e   p2e     vss 40f
cw_p2eb  p2eb    vss 40f
cw_p1d   p1d     vss 40f
cw_p2d   p2d     vss 40f
cw_rst   rst     vss 60f
cw_rstb  rstb    vss 60f
cw_rsts  rsts    vss 60f
cw_rstsb rstsb   vss 60f
cw_vsw   vsw     vss 60f
cw_vcmi  vcmi    vss 60f
cw_vcmo  vcmo    vss 60f
cw_bias1 vbp     vss 30f
cw_bias2 vbpc    vss 30f
cw_bias3 vbnc    vss 30f
cw_bias4 vbn     vss 30f
cw_filtp filtp   vss 20f
cw_filtn filtn   vss 20f
cw_smp   smoothp vss 10f
cw_smn   smoothn vss 10f
cw_tone  tone    vss 10f

.ends squelch
