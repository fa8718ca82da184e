* tcam_digit: one ternary digit of two 8T cells on a shared match line
.subckt tcam_digit WL BLA BLNA BLB BLNB SL SLB ML VDD VSSA VSS

* CELL A ON SL, CELL B ON SLB
xa WL BLA BLNA SL ML VDD VSSA VSS tcam_cell8t
xb WL BLB BLNB SLB ML VDD VSSA VSS tcam_cell8t

.ends tcam_digit
