* model bench word: the search-line capacitance of one extracted word
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp

.param vdd=1.8
.csparam supply={vdd}

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0

* WORD
* The wordline is held high and the bit lines write digit 0 as a stored 0 and every other digit as X. ML is held
* precharged and MISS low. SL0 has its stack's storage device on and SLB0 off, as for a mismatching and a matching
* digit.
vml ml_held 0 {vdd}
vmiss miss_held 0 0
vsl sl_held 0 0 ac 1
vslb slb_held 0 0 ac 1
xheld VDD
+ VDD VSS VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ sl_held slb_held VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD ml_held miss_held VDD VDDP VSSA VSS tcam_word

.save i(vsl) i(vslb)

.control
let frequency_ac = 1e9

* SEARCH-LINE CAPACITANCE
* The small-signal capacitance at 1 GHz, each line at five levels; the conductances fall in the real part.
alter @vslb[acmag] = 0
foreach share 0.1 0.3 0.5 0.7 0.9
  let bias = $share * supply
  alter vsl dc = $&bias
  ac lin 1 $&frequency_ac $&frequency_ac
  let c_sl_on = real(-imag(i(vsl))/(2*pi*frequency))
  print c_sl_on
end
alter vsl dc = 0
alter @vsl[acmag] = 0
alter @vslb[acmag] = 1
foreach share 0.1 0.3 0.5 0.7 0.9
  let bias = $share * supply
  alter vslb dc = $&bias
  ac lin 1 $&frequency_ac $&frequency_ac
  let c_sl_off = real(-imag(i(vslb))/(2*pi*frequency))
  print c_sl_off
end
.endc
.end
