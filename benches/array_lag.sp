* array_lag: replica MISS against the latest array MISS on the extracted array, one write and one search

.include ../build/xschem/sl_driver.spice
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/bl_driver.spice
.include ../build/xschem/strobe_delay.spice

.param vdd=1.8

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0
vdrv VDRV 0 {vdd}

* BENCH SOURCES
* One bit-line driver cannot write 16 cells at once at ff_hot (the cells pull its high line to 0.13 V), so the
* words are written four at a time, in four 0.6 ns slots from 0.05 ns. Precharge ends at 2.7 ns and the search
* starts at 3 ns.
vwph src_wph 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.55n {vdd} 0.6n 0 0.7n 0 0.75n {vdd} 1.15n {vdd} 1.2n 0
+ 1.3n 0 1.35n {vdd} 1.75n {vdd} 1.8n 0 1.9n 0 1.95n {vdd} 2.35n {vdd} 2.4n 0)
vsel0 src_sel0 0 pwl(0 0 0.05n {vdd} 0.6n {vdd} 0.65n 0)
vsel1 src_sel1 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.2n {vdd} 1.25n 0)
vsel2 src_sel2 0 pwl(0 0 1.2n 0 1.25n {vdd} 1.8n {vdd} 1.85n 0)
vsel3 src_sel3 0 pwl(0 0 1.8n 0 1.85n {vdd} 2.4n {vdd} 2.45n 0)
vpch src_pch 0 pwl(0 0 2.7n 0 2.75n {vdd})
vev src_ev 0 pwl(0 0 3n 0 3.05n {vdd})
xbuf_wph src_wph VSS VSS VDRV VDRV WPH sky130_fd_sc_hd__buf_4
xbuf_sel0 src_sel0 VSS VSS VDRV VDRV SEL0 sky130_fd_sc_hd__buf_2
xbuf_sel1 src_sel1 VSS VSS VDRV VDRV SEL1 sky130_fd_sc_hd__buf_2
xbuf_sel2 src_sel2 VSS VSS VDRV VDRV SEL2 sky130_fd_sc_hd__buf_2
xbuf_sel3 src_sel3 VSS VSS VDRV VDRV SEL3 sky130_fd_sc_hd__buf_2
xbuf_pch src_pch VSS VSS VDRV VDRV PCH_N sky130_fd_sc_hd__buf_8
xbuf_ev src_ev VSS VSS VDRV VDRV EV sky130_fd_sc_hd__buf_8

* KEY
* Digits 0 to 6 search 1 0 1 0 1 0 1 and digit 7 searches 0, so SLB7 rises on every word.
vkeyh KEYH 0 {vdd}
vkeyl KEYL 0 0

* SEARCH-LINE DRIVERS
* Each line reaches the array through a 0 V source that measures its charge.
xsl0 KEYH EV drv_sl0 VDDP VSS sl_driver
vq_sl0 drv_sl0 SL0 0
xslb0 KEYL EV drv_slb0 VDDP VSS sl_driver
vq_slb0 drv_slb0 SLB0 0
xsl1 KEYL EV drv_sl1 VDDP VSS sl_driver
vq_sl1 drv_sl1 SL1 0
xslb1 KEYH EV drv_slb1 VDDP VSS sl_driver
vq_slb1 drv_slb1 SLB1 0
xsl2 KEYH EV drv_sl2 VDDP VSS sl_driver
vq_sl2 drv_sl2 SL2 0
xslb2 KEYL EV drv_slb2 VDDP VSS sl_driver
vq_slb2 drv_slb2 SLB2 0
xsl3 KEYL EV drv_sl3 VDDP VSS sl_driver
vq_sl3 drv_sl3 SL3 0
xslb3 KEYH EV drv_slb3 VDDP VSS sl_driver
vq_slb3 drv_slb3 SLB3 0
xsl4 KEYH EV drv_sl4 VDDP VSS sl_driver
vq_sl4 drv_sl4 SL4 0
xslb4 KEYL EV drv_slb4 VDDP VSS sl_driver
vq_slb4 drv_slb4 SLB4 0
xsl5 KEYL EV drv_sl5 VDDP VSS sl_driver
vq_sl5 drv_sl5 SL5 0
xslb5 KEYH EV drv_slb5 VDDP VSS sl_driver
vq_slb5 drv_slb5 SLB5 0
xsl6 KEYH EV drv_sl6 VDDP VSS sl_driver
vq_sl6 drv_sl6 SL6 0
xslb6 KEYL EV drv_slb6 VDDP VSS sl_driver
vq_slb6 drv_slb6 SLB6 0
xsl7 KEYL EV drv_sl7 VDDP VSS sl_driver
vq_sl7 drv_sl7 SL7 0
xslb7 KEYH EV drv_slb7 VDDP VSS sl_driver
vq_slb7 drv_slb7 SLB7 0
xsld VDDP EV drv_sld VDDP VSS sl_driver
vq_sld drv_sld SLD 0

* WORDLINE DRIVERS
xwl0 SEL0 WPH WL0 VDDP VSS wl_driver
xwl1 SEL0 WPH WL1 VDDP VSS wl_driver
xwl2 SEL0 WPH WL2 VDDP VSS wl_driver
xwl3 SEL0 WPH WL3 VDDP VSS wl_driver
xwl4 SEL1 WPH WL4 VDDP VSS wl_driver
xwl5 SEL1 WPH WL5 VDDP VSS wl_driver
xwl6 SEL1 WPH WL6 VDDP VSS wl_driver
xwl7 SEL1 WPH WL7 VDDP VSS wl_driver
xwl8 SEL2 WPH WL8 VDDP VSS wl_driver
xwl9 SEL2 WPH WL9 VDDP VSS wl_driver
xwl10 SEL2 WPH WL10 VDDP VSS wl_driver
xwl11 SEL2 WPH WL11 VDDP VSS wl_driver
xwl12 SEL3 WPH WL12 VDDP VSS wl_driver
xwl13 SEL3 WPH WL13 VDDP VSS wl_driver
xwl14 SEL3 WPH WL14 VDDP VSS wl_driver
xwl15 SEL3 WPH WL15 VDDP VSS wl_driver

* BIT-LINE DRIVERS
* Every word stores digits 0 to 6 as the key and digit 7 as 1. A digit v has D_A = not v and D_B = v.
xbla0 KEYL BLA0 BLNA0 VDDP VSS bl_driver
xblb0 KEYH BLB0 BLNB0 VDDP VSS bl_driver
xbla1 KEYH BLA1 BLNA1 VDDP VSS bl_driver
xblb1 KEYL BLB1 BLNB1 VDDP VSS bl_driver
xbla2 KEYL BLA2 BLNA2 VDDP VSS bl_driver
xblb2 KEYH BLB2 BLNB2 VDDP VSS bl_driver
xbla3 KEYH BLA3 BLNA3 VDDP VSS bl_driver
xblb3 KEYL BLB3 BLNB3 VDDP VSS bl_driver
xbla4 KEYL BLA4 BLNA4 VDDP VSS bl_driver
xblb4 KEYH BLB4 BLNB4 VDDP VSS bl_driver
xbla5 KEYH BLA5 BLNA5 VDDP VSS bl_driver
xblb5 KEYL BLB5 BLNB5 VDDP VSS bl_driver
xbla6 KEYL BLA6 BLNA6 VDDP VSS bl_driver
xblb6 KEYH BLB6 BLNB6 VDDP VSS bl_driver
xbla7 KEYL BLA7 BLNA7 VDDP VSS bl_driver
xblb7 KEYH BLB7 BLNB7 VDDP VSS bl_driver

* ARRAY
xarray
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ SLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MISS8 MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15
+ MISSR VDD VDDP VSSA VSS tcam_array

* MISS LOADS
* An array MISS drives its flag register's D input. The replica's MISS drives strobe_delay and a flag-sized gate
* that no strobe clocks.
xflag0 KEYL MISS0 VDRV VSS VSS VDRV VDRV flag0 sky130_fd_sc_hd__dfstp_1
xflag1 KEYL MISS1 VDRV VSS VSS VDRV VDRV flag1 sky130_fd_sc_hd__dfstp_1
xflag2 KEYL MISS2 VDRV VSS VSS VDRV VDRV flag2 sky130_fd_sc_hd__dfstp_1
xflag3 KEYL MISS3 VDRV VSS VSS VDRV VDRV flag3 sky130_fd_sc_hd__dfstp_1
xflag4 KEYL MISS4 VDRV VSS VSS VDRV VDRV flag4 sky130_fd_sc_hd__dfstp_1
xflag5 KEYL MISS5 VDRV VSS VSS VDRV VDRV flag5 sky130_fd_sc_hd__dfstp_1
xflag6 KEYL MISS6 VDRV VSS VSS VDRV VDRV flag6 sky130_fd_sc_hd__dfstp_1
xflag7 KEYL MISS7 VDRV VSS VSS VDRV VDRV flag7 sky130_fd_sc_hd__dfstp_1
xflag8 KEYL MISS8 VDRV VSS VSS VDRV VDRV flag8 sky130_fd_sc_hd__dfstp_1
xflag9 KEYL MISS9 VDRV VSS VSS VDRV VDRV flag9 sky130_fd_sc_hd__dfstp_1
xflag10 KEYL MISS10 VDRV VSS VSS VDRV VDRV flag10 sky130_fd_sc_hd__dfstp_1
xflag11 KEYL MISS11 VDRV VSS VSS VDRV VDRV flag11 sky130_fd_sc_hd__dfstp_1
xflag12 KEYL MISS12 VDRV VSS VSS VDRV VDRV flag12 sky130_fd_sc_hd__dfstp_1
xflag13 KEYL MISS13 VDRV VSS VSS VDRV VDRV flag13 sky130_fd_sc_hd__dfstp_1
xflag14 KEYL MISS14 VDRV VSS VSS VDRV VDRV flag14 sky130_fd_sc_hd__dfstp_1
xflag15 KEYL MISS15 VDRV VSS VSS VDRV VDRV flag15 sky130_fd_sc_hd__dfstp_1
xflagr KEYL MISSR VDRV VSS VSS VDRV VDRV flagr sky130_fd_sc_hd__dfstp_1
xdelay MISSR STROBE VDDP VSS strobe_delay

* Nothing is measured during the write, so the run saves only the lines, the flags and the cells on the
* rising lines. Storage nets carry their extracted names.
.tran 25p 4.1n
.save v(EV) v(VDDP) v(SLD) i(vq_sld) v(SL0) i(vq_sl0) v(SLB0) i(vq_slb0) v(SL1) i(vq_sl1) v(SLB1) i(vq_slb1) v(SL2) i(vq_sl2) v(SLB2) i(vq_slb2) v(SL3) i(vq_sl3) v(SLB3) i(vq_slb3) v(SL4) i(vq_sl4) v(SLB4) i(vq_slb4) v(SL5) i(vq_sl5) v(SLB5) i(vq_slb5) v(SL6) i(vq_sl6) v(SLB6) i(vq_slb6) v(SL7) i(vq_sl7) v(SLB7) i(vq_slb7)
.save v(MISS0) v(MISS1) v(MISS2) v(MISS3) v(MISS4) v(MISS5) v(MISS6) v(MISS7) v(MISS8) v(MISS9) v(MISS10) v(MISS11) v(MISS12) v(MISS13) v(MISS14) v(MISS15) v(MISSR)
.save v(xarray.xw0_xd0_xa_d) v(xarray.xw0_xd1_xb_d) v(xarray.xw0_xd2_xa_d) v(xarray.xw0_xd3_xb_d) v(xarray.xw0_xd4_xa_d) v(xarray.xw0_xd5_xb_d) v(xarray.xw0_xd6_xa_d) v(xarray.xw0_xd7_xb_d)
.save v(xarray.xw1_xd0_xa_d) v(xarray.xw1_xd1_xb_d) v(xarray.xw1_xd2_xa_d) v(xarray.xw1_xd3_xb_d) v(xarray.xw1_xd4_xa_d) v(xarray.xw1_xd5_xb_d) v(xarray.xw1_xd6_xa_d) v(xarray.xw1_xd7_xb_d)
.save v(xarray.xw2_xd0_xa_d) v(xarray.xw2_xd1_xb_d) v(xarray.xw2_xd2_xa_d) v(xarray.xw2_xd3_xb_d) v(xarray.xw2_xd4_xa_d) v(xarray.xw2_xd5_xb_d) v(xarray.xw2_xd6_xa_d) v(xarray.xw2_xd7_xb_d)
.save v(xarray.xw3_xd0_xa_d) v(xarray.xw3_xd1_xb_d) v(xarray.xw3_xd2_xa_d) v(xarray.xw3_xd3_xb_d) v(xarray.xw3_xd4_xa_d) v(xarray.xw3_xd5_xb_d) v(xarray.xw3_xd6_xa_d) v(xarray.xw3_xd7_xb_d)
.save v(xarray.xw4_xd0_xa_d) v(xarray.xw4_xd1_xb_d) v(xarray.xw4_xd2_xa_d) v(xarray.xw4_xd3_xb_d) v(xarray.xw4_xd4_xa_d) v(xarray.xw4_xd5_xb_d) v(xarray.xw4_xd6_xa_d) v(xarray.xw4_xd7_xb_d)
.save v(xarray.xw5_xd0_xa_d) v(xarray.xw5_xd1_xb_d) v(xarray.xw5_xd2_xa_d) v(xarray.xw5_xd3_xb_d) v(xarray.xw5_xd4_xa_d) v(xarray.xw5_xd5_xb_d) v(xarray.xw5_xd6_xa_d) v(xarray.xw5_xd7_xb_d)
.save v(xarray.xw6_xd0_xa_d) v(xarray.xw6_xd1_xb_d) v(xarray.xw6_xd2_xa_d) v(xarray.xw6_xd3_xb_d) v(xarray.xw6_xd4_xa_d) v(xarray.xw6_xd5_xb_d) v(xarray.xw6_xd6_xa_d) v(xarray.xw6_xd7_xb_d)
.save v(xarray.xw7_xd0_xa_d) v(xarray.xw7_xd1_xb_d) v(xarray.xw7_xd2_xa_d) v(xarray.xw7_xd3_xb_d) v(xarray.xw7_xd4_xa_d) v(xarray.xw7_xd5_xb_d) v(xarray.xw7_xd6_xa_d) v(xarray.xw7_xd7_xb_d)
.save v(xarray.xw8_xd0_xa_d) v(xarray.xw8_xd1_xb_d) v(xarray.xw8_xd2_xa_d) v(xarray.xw8_xd3_xb_d) v(xarray.xw8_xd4_xa_d) v(xarray.xw8_xd5_xb_d) v(xarray.xw8_xd6_xa_d) v(xarray.xw8_xd7_xb_d)
.save v(xarray.xw9_xd0_xa_d) v(xarray.xw9_xd1_xb_d) v(xarray.xw9_xd2_xa_d) v(xarray.xw9_xd3_xb_d) v(xarray.xw9_xd4_xa_d) v(xarray.xw9_xd5_xb_d) v(xarray.xw9_xd6_xa_d) v(xarray.xw9_xd7_xb_d)
.save v(xarray.xw10_xd0_xa_d) v(xarray.xw10_xd1_xb_d) v(xarray.xw10_xd2_xa_d) v(xarray.xw10_xd3_xb_d) v(xarray.xw10_xd4_xa_d) v(xarray.xw10_xd5_xb_d) v(xarray.xw10_xd6_xa_d) v(xarray.xw10_xd7_xb_d)
.save v(xarray.xw11_xd0_xa_d) v(xarray.xw11_xd1_xb_d) v(xarray.xw11_xd2_xa_d) v(xarray.xw11_xd3_xb_d) v(xarray.xw11_xd4_xa_d) v(xarray.xw11_xd5_xb_d) v(xarray.xw11_xd6_xa_d) v(xarray.xw11_xd7_xb_d)
.save v(xarray.xw12_xd0_xa_d) v(xarray.xw12_xd1_xb_d) v(xarray.xw12_xd2_xa_d) v(xarray.xw12_xd3_xb_d) v(xarray.xw12_xd4_xa_d) v(xarray.xw12_xd5_xb_d) v(xarray.xw12_xd6_xa_d) v(xarray.xw12_xd7_xb_d)
.save v(xarray.xw13_xd0_xa_d) v(xarray.xw13_xd1_xb_d) v(xarray.xw13_xd2_xa_d) v(xarray.xw13_xd3_xb_d) v(xarray.xw13_xd4_xa_d) v(xarray.xw13_xd5_xb_d) v(xarray.xw13_xd6_xa_d) v(xarray.xw13_xd7_xb_d)
.save v(xarray.xw14_xd0_xa_d) v(xarray.xw14_xd1_xb_d) v(xarray.xw14_xd2_xa_d) v(xarray.xw14_xd3_xb_d) v(xarray.xw14_xd4_xa_d) v(xarray.xw14_xd5_xb_d) v(xarray.xw14_xd6_xa_d) v(xarray.xw14_xd7_xb_d)
.save v(xarray.xw15_xd0_xa_d) v(xarray.xw15_xd1_xb_d) v(xarray.xw15_xd2_xa_d) v(xarray.xw15_xd3_xb_d) v(xarray.xw15_xd4_xa_d) v(xarray.xw15_xd5_xb_d) v(xarray.xw15_xd6_xa_d) v(xarray.xw15_xd7_xb_d)

.control
set wr_singlescale
set wr_vecnames
run
wrdata lag_lines.txt v(EV) v(VDDP) v(SLD) i(vq_sld) v(SL0) i(vq_sl0) v(SLB0) i(vq_slb0) v(SL1) i(vq_sl1) v(SLB1) i(vq_slb1) v(SL2) i(vq_sl2) v(SLB2) i(vq_slb2) v(SL3) i(vq_sl3) v(SLB3) i(vq_slb3) v(SL4) i(vq_sl4) v(SLB4) i(vq_slb4) v(SL5) i(vq_sl5) v(SLB5) i(vq_slb5) v(SL6) i(vq_sl6) v(SLB6) i(vq_slb6) v(SL7) i(vq_sl7) v(SLB7) i(vq_slb7)
wrdata lag_miss.txt v(MISS0) v(MISS1) v(MISS2) v(MISS3) v(MISS4) v(MISS5) v(MISS6) v(MISS7) v(MISS8) v(MISS9) v(MISS10) v(MISS11) v(MISS12) v(MISS13) v(MISS14) v(MISS15) v(MISSR)
wrdata lag_cells0.txt v(xarray.xw0_xd0_xa_d) v(xarray.xw0_xd1_xb_d) v(xarray.xw0_xd2_xa_d) v(xarray.xw0_xd3_xb_d) v(xarray.xw0_xd4_xa_d) v(xarray.xw0_xd5_xb_d) v(xarray.xw0_xd6_xa_d) v(xarray.xw0_xd7_xb_d)
wrdata lag_cells1.txt v(xarray.xw1_xd0_xa_d) v(xarray.xw1_xd1_xb_d) v(xarray.xw1_xd2_xa_d) v(xarray.xw1_xd3_xb_d) v(xarray.xw1_xd4_xa_d) v(xarray.xw1_xd5_xb_d) v(xarray.xw1_xd6_xa_d) v(xarray.xw1_xd7_xb_d)
wrdata lag_cells2.txt v(xarray.xw2_xd0_xa_d) v(xarray.xw2_xd1_xb_d) v(xarray.xw2_xd2_xa_d) v(xarray.xw2_xd3_xb_d) v(xarray.xw2_xd4_xa_d) v(xarray.xw2_xd5_xb_d) v(xarray.xw2_xd6_xa_d) v(xarray.xw2_xd7_xb_d)
wrdata lag_cells3.txt v(xarray.xw3_xd0_xa_d) v(xarray.xw3_xd1_xb_d) v(xarray.xw3_xd2_xa_d) v(xarray.xw3_xd3_xb_d) v(xarray.xw3_xd4_xa_d) v(xarray.xw3_xd5_xb_d) v(xarray.xw3_xd6_xa_d) v(xarray.xw3_xd7_xb_d)
wrdata lag_cells4.txt v(xarray.xw4_xd0_xa_d) v(xarray.xw4_xd1_xb_d) v(xarray.xw4_xd2_xa_d) v(xarray.xw4_xd3_xb_d) v(xarray.xw4_xd4_xa_d) v(xarray.xw4_xd5_xb_d) v(xarray.xw4_xd6_xa_d) v(xarray.xw4_xd7_xb_d)
wrdata lag_cells5.txt v(xarray.xw5_xd0_xa_d) v(xarray.xw5_xd1_xb_d) v(xarray.xw5_xd2_xa_d) v(xarray.xw5_xd3_xb_d) v(xarray.xw5_xd4_xa_d) v(xarray.xw5_xd5_xb_d) v(xarray.xw5_xd6_xa_d) v(xarray.xw5_xd7_xb_d)
wrdata lag_cells6.txt v(xarray.xw6_xd0_xa_d) v(xarray.xw6_xd1_xb_d) v(xarray.xw6_xd2_xa_d) v(xarray.xw6_xd3_xb_d) v(xarray.xw6_xd4_xa_d) v(xarray.xw6_xd5_xb_d) v(xarray.xw6_xd6_xa_d) v(xarray.xw6_xd7_xb_d)
wrdata lag_cells7.txt v(xarray.xw7_xd0_xa_d) v(xarray.xw7_xd1_xb_d) v(xarray.xw7_xd2_xa_d) v(xarray.xw7_xd3_xb_d) v(xarray.xw7_xd4_xa_d) v(xarray.xw7_xd5_xb_d) v(xarray.xw7_xd6_xa_d) v(xarray.xw7_xd7_xb_d)
wrdata lag_cells8.txt v(xarray.xw8_xd0_xa_d) v(xarray.xw8_xd1_xb_d) v(xarray.xw8_xd2_xa_d) v(xarray.xw8_xd3_xb_d) v(xarray.xw8_xd4_xa_d) v(xarray.xw8_xd5_xb_d) v(xarray.xw8_xd6_xa_d) v(xarray.xw8_xd7_xb_d)
wrdata lag_cells9.txt v(xarray.xw9_xd0_xa_d) v(xarray.xw9_xd1_xb_d) v(xarray.xw9_xd2_xa_d) v(xarray.xw9_xd3_xb_d) v(xarray.xw9_xd4_xa_d) v(xarray.xw9_xd5_xb_d) v(xarray.xw9_xd6_xa_d) v(xarray.xw9_xd7_xb_d)
wrdata lag_cells10.txt v(xarray.xw10_xd0_xa_d) v(xarray.xw10_xd1_xb_d) v(xarray.xw10_xd2_xa_d) v(xarray.xw10_xd3_xb_d) v(xarray.xw10_xd4_xa_d) v(xarray.xw10_xd5_xb_d) v(xarray.xw10_xd6_xa_d) v(xarray.xw10_xd7_xb_d)
wrdata lag_cells11.txt v(xarray.xw11_xd0_xa_d) v(xarray.xw11_xd1_xb_d) v(xarray.xw11_xd2_xa_d) v(xarray.xw11_xd3_xb_d) v(xarray.xw11_xd4_xa_d) v(xarray.xw11_xd5_xb_d) v(xarray.xw11_xd6_xa_d) v(xarray.xw11_xd7_xb_d)
wrdata lag_cells12.txt v(xarray.xw12_xd0_xa_d) v(xarray.xw12_xd1_xb_d) v(xarray.xw12_xd2_xa_d) v(xarray.xw12_xd3_xb_d) v(xarray.xw12_xd4_xa_d) v(xarray.xw12_xd5_xb_d) v(xarray.xw12_xd6_xa_d) v(xarray.xw12_xd7_xb_d)
wrdata lag_cells13.txt v(xarray.xw13_xd0_xa_d) v(xarray.xw13_xd1_xb_d) v(xarray.xw13_xd2_xa_d) v(xarray.xw13_xd3_xb_d) v(xarray.xw13_xd4_xa_d) v(xarray.xw13_xd5_xb_d) v(xarray.xw13_xd6_xa_d) v(xarray.xw13_xd7_xb_d)
wrdata lag_cells14.txt v(xarray.xw14_xd0_xa_d) v(xarray.xw14_xd1_xb_d) v(xarray.xw14_xd2_xa_d) v(xarray.xw14_xd3_xb_d) v(xarray.xw14_xd4_xa_d) v(xarray.xw14_xd5_xb_d) v(xarray.xw14_xd6_xa_d) v(xarray.xw14_xd7_xb_d)
wrdata lag_cells15.txt v(xarray.xw15_xd0_xa_d) v(xarray.xw15_xd1_xb_d) v(xarray.xw15_xd2_xa_d) v(xarray.xw15_xd3_xb_d) v(xarray.xw15_xd4_xa_d) v(xarray.xw15_xd5_xb_d) v(xarray.xw15_xd6_xa_d) v(xarray.xw15_xd7_xb_d)
.endc
.end
