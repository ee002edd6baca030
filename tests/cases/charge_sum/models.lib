* A stand-in for the kit's HV parameter file: round numbers in the kit's form.
.model sg13g2_hv_nmos_stand_in psp103
+ toxo          =  '6.9068e-09*sg13g2_hv_nmos_toxo'       epsroxo       =  3.9
+ lov           =  '1e-07 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.001*sg13g2_hv_nmos_cjorbot'
+ cjorsti       =  '2e-11*sg13g2_hv_nmos_cjorsti'
.model sg13g2_hv_pmos_stand_in psp103
+ toxo          =  '6.9068e-09*sg13g2_hv_pmos_toxo'       epsroxo       =  3.9
+ lov           =  '5e-08'
+ cjorbot       =  '0.002*sg13g2_hv_pmos_cjorbot'
+ cjorsti       =  '4e-11*sg13g2_hv_pmos_cjorsti'
