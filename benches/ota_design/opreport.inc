* per-device operating point table, appended to an op run
echo "device ids_uA vds vdsat margin gm_uS gmb_uS gds_nS"
foreach dev xminput_a xminput_b xmtail xmgen_diode xmgen_ratio xmstart_pullup_1_1 xmstart_pullup_1_2 xmibias_diode_1_1 xmibias_diode_1_2 xmibias_ncasc_1_1 xmibias_ncasc_1_2 xmload_a xmload_b xmload_casc_a xmload_casc_b xmen_inv_p xmoff_bias_p xmoff_ibias
  let ids = 1e6*abs(@n.xota.{$dev}.nsg13_hv_pmos[ids])
  let vds = abs(@n.xota.{$dev}.nsg13_hv_pmos[vds])
  let vdss = abs(@n.xota.{$dev}.nsg13_hv_pmos[vdss])
  let gmv = 1e6*@n.xota.{$dev}.nsg13_hv_pmos[gm]
  let gmbv = 1e6*abs(@n.xota.{$dev}.nsg13_hv_pmos[gmb])
  let gdsv = 1e9*@n.xota.{$dev}.nsg13_hv_pmos[gds]
  let marg = vds - vdss
  echo "$dev $&ids $&vds $&vdss $&marg $&gmv $&gmbv $&gdsv"
end
foreach dev xmsink_a_1_1 xmsink_a_1_2 xmsink_b_1_1 xmsink_b_1_2 xmcasc_n_a xmcasc_n_b xmgen_sink_diode_1_1 xmgen_sink_diode_1_2 xmgen_sink_1_1 xmgen_sink_1_2 xmstart_sense_1_1 xmstart_sense_1_2 xmstart_kick xmbias_ncasc_1_1 xmbias_ncasc_1_2 xmoff_out xmoff_bias_n xmoff_casc_n xmoff_start xmen_inv_n
  let ids = 1e6*abs(@n.xota.{$dev}.nsg13_hv_nmos[ids])
  let vds = abs(@n.xota.{$dev}.nsg13_hv_nmos[vds])
  let vdss = abs(@n.xota.{$dev}.nsg13_hv_nmos[vdss])
  let gmv = 1e6*@n.xota.{$dev}.nsg13_hv_nmos[gm]
  let gmbv = 1e6*abs(@n.xota.{$dev}.nsg13_hv_nmos[gmb])
  let gdsv = 1e9*@n.xota.{$dev}.nsg13_hv_nmos[gds]
  let marg = vds - vdss
  echo "$dev $&ids $&vds $&vdss $&marg $&gmv $&gmbv $&gdsv"
end
