* SEARCH FOR 0xA5 ON EVERY EDGE
vsrc_se src_se 0 {vdd}
vsrc_we src_we 0 0
vsrc_key0 src_key0 0 {vdd}
vsrc_key1 src_key1 0 0
vsrc_key2 src_key2 0 {vdd}
vsrc_key3 src_key3 0 0
vsrc_key4 src_key4 0 0
vsrc_key5 src_key5 0 {vdd}
vsrc_key6 src_key6 0 0
vsrc_key7 src_key7 0 {vdd}

.include write_idle.sp
