* tcam_word_stack: three words in mirrored rows on shared columns, judged in DRC and LVS as one cell
.include tcam_word.sp

.subckt tcam_word_stack
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ WL0 PCH_N0 ML0 MISS0 WL1 PCH_N1 ML1 MISS1 WL2 PCH_N2 ML2 MISS2 VDD VDDP VSSA VSS

* WORDS
* The columns run through all three words by abutment. Word 1 is flipped, so it shares the VDD edge with word 0 and
* the VSS edge with word 2. The sense n-wells of words 0 and 1 merge on that VDD edge, which joins their VDDP in the
* layout itself; word 2's VDDP, every VSSA rail and the two outer supply rails are joined by the level above.
xw0 WL0
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N0 ML0 MISS0 VDD VDDP VSSA VSS tcam_word
xw1 WL1
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N1 ML1 MISS1 VDD VDDP VSSA VSS tcam_word
xw2 WL2
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N2 ML2 MISS2 VDD VDDP VSSA VSS tcam_word

.ends tcam_word_stack
