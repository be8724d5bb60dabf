* jolmix bench drive with the control logic in the loop: the deck gives the logic model, band0 and band1
Vrfp rsp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
Rrfp rsp rfp 50
Vrfn rsn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
Rrfn rsn rfn 50
Vlop lsp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
Rlon lsn lon 50
Xdut rfp rfn lop lon outp outn vdd code0 code1 code2 code3 code4 code5 code6 code7 vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
Vsup vdd 0 {vdd}

* comparator for dc_sign: ideal, after a 1 ns low-pass that removes the lo ripple
Ediff diff 0 outp outn 1
Rfilter diff sense 1k
Cfilter sense 0 1p
Acompare [sense] [dc_sign] compare
.model compare adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* band pins into the logic at half of vdd; the logic's own delay is the d_cosim model's
Aband [band1 band0] [band1_d band0_d] band_in
.model band_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

Alogic [dc_sign band1_d band0_d] [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d busy_d done_d en_d] logic

* code pins driven as a standard-cell output: 0.2 ns edges from 1 kohm, levels 0 and vddd
Acode [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d] [code0_o code1_o code2_o code3_o code4_o code5_o code6_o code7_o] code_out
.model code_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Rcode0 code0_o code0 1k
Rcode1 code1_o code1 1k
Rcode2 code2_o code2 1k
Rcode3 code3_o code3 1k
Rcode4 code4_o code4 1k
Rcode5 code5_o code5 1k
Rcode6 code6_o code6 1k
Rcode7 code7_o code7 1k

* status for the measurements, at 0 and 1 V
Astatus [busy_d done_d] [busy done] status_out
.model status_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
