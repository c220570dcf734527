family: or3_d3l
w_pd: 0.74
w_pre: 0.985
w_keep: 0.70
l_keep: 1.0
w_invp: 0.985
nf_invp: 2
w_invn: 0.70
nf_invn: 1
