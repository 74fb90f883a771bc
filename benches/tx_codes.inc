* Static trim codes and detector controls for tx_top, each from 50 ohm
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vci0 sci0 0 {vdd*bit(code_i, 0)}
vci1 sci1 0 {vdd*bit(code_i, 1)}
vci2 sci2 0 {vdd*bit(code_i, 2)}
vci3 sci3 0 {vdd*bit(code_i, 3)}
vci4 sci4 0 {vdd*bit(code_i, 4)}
vci5 sci5 0 {vdd*bit(code_i, 5)}
vcq0 scq0 0 {vdd*bit(code_q, 0)}
vcq1 scq1 0 {vdd*bit(code_q, 1)}
vcq2 scq2 0 {vdd*bit(code_q, 2)}
vcq3 scq3 0 {vdd*bit(code_q, 3)}
vcq4 scq4 0 {vdd*bit(code_q, 4)}
vcq5 scq5 0 {vdd*bit(code_q, 5)}
rci0 sci0 ci0 50
rci1 sci1 ci1 50
rci2 sci2 ci2 50
rci3 sci3 ci3 50
rci4 sci4 ci4 50
rci5 sci5 ci5 50
rcq0 scq0 cq0 50
rcq1 scq1 cq1 50
rcq2 scq2 cq2 50
rcq3 scq3 cq3 50
rcq4 scq4 cq4 50
rcq5 scq5 cq5 50
vden sden 0 {vdd*det_en}
vdgn sdgn 0 {vdd*det_gain}
vdtr sdtr 0 {vdd*det_track}
vdsw sdsw 0 {vdd*det_swap}
vdck sdck 0 0
rden sden den 50
rdgn sdgn dgn 50
rdtr sdtr dtr 50
rdsw sdsw dsw 50
rdck sdck dck 50
