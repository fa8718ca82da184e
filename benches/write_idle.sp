* WRITE INPUTS IDLE
* ADDR, WDATA and WCARE held low.
vsrc_addr0 src_addr0 0 0
vsrc_addr1 src_addr1 0 0
vsrc_addr2 src_addr2 0 0
vsrc_addr3 src_addr3 0 0
vsrc_wdata0 src_wdata0 0 0
vsrc_wdata1 src_wdata1 0 0
vsrc_wdata2 src_wdata2 0 0
vsrc_wdata3 src_wdata3 0 0
vsrc_wdata4 src_wdata4 0 0
vsrc_wdata5 src_wdata5 0 0
vsrc_wdata6 src_wdata6 0 0
vsrc_wdata7 src_wdata7 0 0
vsrc_wcare0 src_wcare0 0 0
vsrc_wcare1 src_wcare1 0 0
vsrc_wcare2 src_wcare2 0 0
vsrc_wcare3 src_wcare3 0 0
vsrc_wcare4 src_wcare4 0 0
vsrc_wcare5 src_wcare5 0 0
vsrc_wcare6 src_wcare6 0 0
vsrc_wcare7 src_wcare7 0 0
