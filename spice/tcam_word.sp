* tcam_word: eight digits on one match line with its sense
.include tcam_digit.sp

.subckt tcam_word WL
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ML MISS VDD VDDP VSSA VSS

* DIGITS
xd0 WL BLA0 BLNA0 BLB0 BLNB0 SL0 SLB0 ML VDD VSSA VSS tcam_digit
xd1 WL BLA1 BLNA1 BLB1 BLNB1 SL1 SLB1 ML VDD VSSA VSS tcam_digit
xd2 WL BLA2 BLNA2 BLB2 BLNB2 SL2 SLB2 ML VDD VSSA VSS tcam_digit
xd3 WL BLA3 BLNA3 BLB3 BLNB3 SL3 SLB3 ML VDD VSSA VSS tcam_digit
xd4 WL BLA4 BLNA4 BLB4 BLNB4 SL4 SLB4 ML VDD VSSA VSS tcam_digit
xd5 WL BLA5 BLNA5 BLB5 BLNB5 SL5 SLB5 ML VDD VSSA VSS tcam_digit
xd6 WL BLA6 BLNA6 BLB6 BLNB6 SL6 SLB6 ML VDD VSSA VSS tcam_digit
xd7 WL BLA7 BLNA7 BLB7 BLNB7 SL7 SLB7 ML VDD VSSA VSS tcam_digit

* The match line's wire is drawn in layout/tcam_word.tcl and comes with the extracted word. The wire loads that
* stay estimated are those of WL, BL, SL and SLB between the words, in tcam_words.

* SENSE
xsense ML PCH_N MISS VDDP VSS ml_sense

.ends tcam_word
