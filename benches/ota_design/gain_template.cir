* OTA DC gain and Gm at one corner
.lib cornerMOShv.lib MOSCORNER
.lib cornerRES.lib RESCORNER
.include NETLIST
.param vcm=0.842 vout=1.65 ibias=IBIASVAL
.temp TEMPVAL
vdd vdd 0 3.3
ven en 0 3.3
* gain: output servoed to vout, the 1e18 H choke opens the loop at 1 mHz and loads OUT by 6e15 ohm
ibias1 ibias1 0 {ibias}
vinp inp 0 {vcm} ac 1
lfb out fbf 1e18
cfb fbf 0 1
einn inn 0 vol='vcm + v(fbf) - vout'
cint out 0 10p
xgain vdd 0 inp inn out en ibias1 cfc_ota
* Gm: output held at vout, current read from the holding source
ibias2 ibias2 0 {ibias}
vinp2 inp2 0 {vcm} ac 1
vinn2 inn2 0 {vcm}
vhold out2 0 {vout}
xgm vdd 0 inp2 inn2 out2 en ibias2 cfc_ota
.control
set num_threads=1
echo "vcm vout gain_db gm_uS vout_op"
foreach c 0.64 0.842 1.34
  foreach o 0.9 1.65 2.3
    alterparam vcm=$c
    alterparam vout=$o
    reset
    ac dec 2 1e-3 1e-2
    let g = db(v(out)[0])
    let gmv = 1e6*abs(i(vhold)[0])
    set gs = "$&g"
    set gms = "$&gmv"
    op
    let vo = v(out)
    echo "$c $o $gs $gms $&vo"
  end
end
.endc
.end
