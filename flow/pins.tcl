# =============================================================================
# pins.tcl    the host port's pins together on the top edge
# =============================================================================
# The read data follow the address without a clock, 2.0 ns into the word
# clock and 2.0 ns before its end, so the address and data pins sit side by
# side and the read logic between them.
set_io_pin_constraint -group -order -region top:10-160 \
  -pin_names {host_addr[0] host_addr[1] host_addr[2] host_addr[3] host_addr[4] host_addr[5] host_rdata[0] host_rdata[1] host_rdata[2] host_rdata[3] host_rdata[4] host_rdata[5] host_rdata[6] host_rdata[7] host_rdata[8] host_rdata[9] host_rdata[10] host_rdata[11] host_rdata[12] host_rdata[13] host_rdata[14] host_rdata[15]}
