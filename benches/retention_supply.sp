* easematch retention supply: array, replica word and footer powered down, solved VSSA
.include ../spice/tcam_words.sp
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp

.param vdd=1.62

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* POWER CONTROLS: HEADERS AND FOOTER OFF, CLAMPS ON
* VSSA is set by the array latches, the replica word and the footer alone. The periphery sits on VDDP, which
* the header's hold device keeps at 0 V, so it is present here only where it holds a line of the array.
vwake_off OFF 0 0
vclamp_on CLAMP 0 {vdd}
xheader OFF OFF VDD VDDP VSS power_header
xfooter OFF VSSA VDD VSS power_footer

* ARRAY LINES
* Drivers on the dead VDDP rail, their inputs from gates on the same rail, and the clamps on WL, SL and SLB.
xwl0 VDDP VDDP WL0 VDDP VSS wl_driver
xwl1 VDDP VDDP WL1 VDDP VSS wl_driver
xwl2 VDDP VDDP WL2 VDDP VSS wl_driver
xwl3 VDDP VDDP WL3 VDDP VSS wl_driver
xwl4 VDDP VDDP WL4 VDDP VSS wl_driver
xwl5 VDDP VDDP WL5 VDDP VSS wl_driver
xwl6 VDDP VDDP WL6 VDDP VSS wl_driver
xwl7 VDDP VDDP WL7 VDDP VSS wl_driver
xwl8 VDDP VDDP WL8 VDDP VSS wl_driver
xwl9 VDDP VDDP WL9 VDDP VSS wl_driver
xwl10 VDDP VDDP WL10 VDDP VSS wl_driver
xwl11 VDDP VDDP WL11 VDDP VSS wl_driver
xwl12 VDDP VDDP WL12 VDDP VSS wl_driver
xwl13 VDDP VDDP WL13 VDDP VSS wl_driver
xwl14 VDDP VDDP WL14 VDDP VSS wl_driver
xwl15 VDDP VDDP WL15 VDDP VSS wl_driver
xbla0 VDDP BLA0 BLNA0 VDDP VSS bl_driver
xblb0 VDDP BLB0 BLNB0 VDDP VSS bl_driver
xbla1 VDDP BLA1 BLNA1 VDDP VSS bl_driver
xblb1 VDDP BLB1 BLNB1 VDDP VSS bl_driver
xbla2 VDDP BLA2 BLNA2 VDDP VSS bl_driver
xblb2 VDDP BLB2 BLNB2 VDDP VSS bl_driver
xbla3 VDDP BLA3 BLNA3 VDDP VSS bl_driver
xblb3 VDDP BLB3 BLNB3 VDDP VSS bl_driver
xbla4 VDDP BLA4 BLNA4 VDDP VSS bl_driver
xblb4 VDDP BLB4 BLNB4 VDDP VSS bl_driver
xbla5 VDDP BLA5 BLNA5 VDDP VSS bl_driver
xblb5 VDDP BLB5 BLNB5 VDDP VSS bl_driver
xbla6 VDDP BLA6 BLNA6 VDDP VSS bl_driver
xblb6 VDDP BLB6 BLNB6 VDDP VSS bl_driver
xbla7 VDDP BLA7 BLNA7 VDDP VSS bl_driver
xblb7 VDDP BLB7 BLNB7 VDDP VSS bl_driver
xsl0 VDDP VDDP SL0 VDDP VSS sl_driver
xslb0 VDDP VDDP SLB0 VDDP VSS sl_driver
xsl1 VDDP VDDP SL1 VDDP VSS sl_driver
xslb1 VDDP VDDP SLB1 VDDP VSS sl_driver
xsl2 VDDP VDDP SL2 VDDP VSS sl_driver
xslb2 VDDP VDDP SLB2 VDDP VSS sl_driver
xsl3 VDDP VDDP SL3 VDDP VSS sl_driver
xslb3 VDDP VDDP SLB3 VDDP VSS sl_driver
xsl4 VDDP VDDP SL4 VDDP VSS sl_driver
xslb4 VDDP VDDP SLB4 VDDP VSS sl_driver
xsl5 VDDP VDDP SL5 VDDP VSS sl_driver
xslb5 VDDP VDDP SLB5 VDDP VSS sl_driver
xsl6 VDDP VDDP SL6 VDDP VSS sl_driver
xslb6 VDDP VDDP SLB6 VDDP VSS sl_driver
xsl7 VDDP VDDP SL7 VDDP VSS sl_driver
xslb7 VDDP VDDP SLB7 VDDP VSS sl_driver
xclamp_wl0 WL0 CLAMP VSS power_clamp
xclamp_wl1 WL1 CLAMP VSS power_clamp
xclamp_wl2 WL2 CLAMP VSS power_clamp
xclamp_wl3 WL3 CLAMP VSS power_clamp
xclamp_wl4 WL4 CLAMP VSS power_clamp
xclamp_wl5 WL5 CLAMP VSS power_clamp
xclamp_wl6 WL6 CLAMP VSS power_clamp
xclamp_wl7 WL7 CLAMP VSS power_clamp
xclamp_wl8 WL8 CLAMP VSS power_clamp
xclamp_wl9 WL9 CLAMP VSS power_clamp
xclamp_wl10 WL10 CLAMP VSS power_clamp
xclamp_wl11 WL11 CLAMP VSS power_clamp
xclamp_wl12 WL12 CLAMP VSS power_clamp
xclamp_wl13 WL13 CLAMP VSS power_clamp
xclamp_wl14 WL14 CLAMP VSS power_clamp
xclamp_wl15 WL15 CLAMP VSS power_clamp
xclamp_sl0 SL0 CLAMP VSS power_clamp
xclamp_slb0 SLB0 CLAMP VSS power_clamp
xclamp_sl1 SL1 CLAMP VSS power_clamp
xclamp_slb1 SLB1 CLAMP VSS power_clamp
xclamp_sl2 SL2 CLAMP VSS power_clamp
xclamp_slb2 SLB2 CLAMP VSS power_clamp
xclamp_sl3 SL3 CLAMP VSS power_clamp
xclamp_slb3 SLB3 CLAMP VSS power_clamp
xclamp_sl4 SL4 CLAMP VSS power_clamp
xclamp_slb4 SLB4 CLAMP VSS power_clamp
xclamp_sl5 SL5 CLAMP VSS power_clamp
xclamp_slb5 SLB5 CLAMP VSS power_clamp
xclamp_sl6 SL6 CLAMP VSS power_clamp
xclamp_slb6 SLB6 CLAMP VSS power_clamp
xclamp_sl7 SL7 CLAMP VSS power_clamp
xclamp_slb7 SLB7 CLAMP VSS power_clamp

* ARRAY AND REPLICA WORD
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1
+ BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3 BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6
+ BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 VDDP
+ MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MISS8 MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15 VDD VDDP
+ VSSA VSS tcam_words
xtiming VDDP VDDP STROBE CLAMP SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ VDD VDDP VSSA VSS match_timing

* STORED PATTERN
* Digit (w + k) mod 3 in word w, digit k: 0, 1 and X in turn, set by .ic lines that python3 -m
* easematch.retention adds with the storage-node names of the netlist in use. The high node of every latch
* is held at VDD through the operating point, because a latch that the solver leaves at its metastable point
* draws crowbar current into VSSA. Its low node is left to the latch, so no forcing current flows into VSSA.

.option gmin=1e-15

* A start near the powered-down supplies lets Newton converge without gmin stepping.
.nodeset v(vssa)=0.3 v(vddp)=0

.control
set strict_errorhandling
* A plain op ignores .ic, so the operating point is the first point of a short transient.
tran 1p 2p
let vssa_solved = v(vssa)[0]
let vddp_solved = v(vddp)[0]
print vssa_solved vddp_solved
.endc
.end
