* Steering stand-in: start kicks +30 then -51 mV, end kicks -20 then +40 mV.
* Written by steering_standins.py.
* RAMP rises through half supply 1 ns after each odd VCMP edge and falls 1 ns after each even one.
* The source's drain sits at 2.26 V and moves by a 1 ns triangle just after the crossings of edges 3 to 6.
.subckt fvc_phases VDD VSS VCMP EN IBIAS VD50 RAMP RAMP_B XFER XFER_B RST WATCHDOG
vramp RAMP VSS pulse(0 {vdd} {first_edge + 0.9n} 0.2n 0.2n {period - 0.2n} {2*period})
vramp_b RAMP_B VSS pulse({vdd} 0 {first_edge + 0.9n} 0.2n 0.2n {period - 0.2n} {2*period})
vrst RST VSS 0
rbias VDD IBIAS 1meg
.ends
.subckt trim_dac VDD VSS IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RAMP RAMP_B IRP IBIAS_PHASES IBIAS_OTA
rbias VDD IBIAS 1meg
vsum SUM VSS pwl(0 2.26
+ {first_edge + 2*period + 1.5n} 2.26 {first_edge + 2*period + 2n} 2.290 {first_edge + 2*period + 2.5n} 2.26
+ {first_edge + 3*period + 1.5n} 2.26 {first_edge + 3*period + 2n} 2.240 {first_edge + 3*period + 2.5n} 2.26
+ {first_edge + 4*period + 1.5n} 2.26 {first_edge + 4*period + 2n} 2.209 {first_edge + 4*period + 2.5n} 2.26
+ {first_edge + 5*period + 1.5n} 2.26 {first_edge + 5*period + 2n} 2.300 {first_edge + 5*period + 2.5n} 2.26)
.ends
* Loads of the bench, here as resistors.
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
r1 d s 100k
.ends
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
r1 d s 1g
.ends
