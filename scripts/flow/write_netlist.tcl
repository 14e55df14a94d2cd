read_db $::env(VETSAR_ODB)
write_verilog $::env(VETSAR_NETLIST)
