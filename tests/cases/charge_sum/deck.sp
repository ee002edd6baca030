* deck for the inverter
xdut vdd 0 in out dut
cload out 0 10f
