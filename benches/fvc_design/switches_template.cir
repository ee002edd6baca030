* On-resistance of the converter's switches, 10 mV across each
.lib cornerMOShv.lib MOSCORNER
.temp TEMPVAL
.param vdd=3.3
vdd vdd 0 {vdd}
* reset, 1u x 0.45u with RST at VDD
vreset reset 0 10m
xreset reset vdd 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* transfer gate, hv_transmission_gate's pair, with XFER high, between C1 at level and C2 10 mV below
vlevel c1 0 0.842
vbelow c2 c1 -10m
xtransfer_n c1 vdd c2 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xtransfer_p c1 0 c2 vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
* precharge, 0.6u x 0.4u with its gate at VSS, 10 mV below VDD
vprecharge precharge vdd -10m
xprecharge precharge 0 vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
.control
set num_threads=1
op
let reset_kohm = 0.01/(-i(vreset))/1000
let precharge_kohm = 0.01/i(vprecharge)/1000
print reset_kohm precharge_kohm
* VPK at 12, 9.5 and 6 MHz
foreach level 0.667 0.842 1.333
  alter vlevel dc=$level
  op
  let transfer_kohm = 0.01/i(vbelow)/1000
  echo level $level
  print transfer_kohm
end
.endc
.end
