* One output tap: glitch generator and its switched current source
.subckt tap vdda vddtx vss vsp t sign tx_en mag2 mag1 mag0 vbn vbp out
xglitch vdda vss vsp t sign tx_en pulse_p_n pulse_n glitch_gen
xsource vddtx vss pulse_p_n pulse_n mag2 mag1 mag0 vbn vbp out scs
.ends tap
