* Two-tone drive of tx_top: upper-sideband baseband pair and quadrature LO, each from 50 ohm
* Parameters: atone (peak of each tone a leg), f1, f2, tbb (tone start), alo, flo.

* baseband, I = cos w1 t + cos w2 t and Q = sin w1 t + sin w2 t, common mode 0.2 V; both tones
* ramp on together over 2 ns from tbb, after the operating point
bbip sbip 0 V = 0.2 + {atone}*(cos(6.283185307*{f1}*(time-{tbb})) + cos(6.283185307*{f2}*(time-{tbb})))*max(0, min(1, (time-{tbb})/2e-9))
bbin sbin 0 V = 0.2 - {atone}*(cos(6.283185307*{f1}*(time-{tbb})) + cos(6.283185307*{f2}*(time-{tbb})))*max(0, min(1, (time-{tbb})/2e-9))
bbqp sbqp 0 V = 0.2 + {atone}*(sin(6.283185307*{f1}*(time-{tbb})) + sin(6.283185307*{f2}*(time-{tbb})))*max(0, min(1, (time-{tbb})/2e-9))
bbqn sbqn 0 V = 0.2 - {atone}*(sin(6.283185307*{f1}*(time-{tbb})) + sin(6.283185307*{f2}*(time-{tbb})))*max(0, min(1, (time-{tbb})/2e-9))
rbip sbip bbi_p 50
rbin sbin bbi_n 50
rbqp sbqp bbq_p 50
rbqn sbqn bbq_n 50

* LO, LO_I = cos and LO_Q = sin
vlip slip 0 sin(0 {alo} {flo} 0 0 90)
vlin slin 0 sin(0 {-alo} {flo} 0 0 90)
vlqp slqp 0 sin(0 {alo} {flo} 0 0 0)
vlqn slqn 0 sin(0 {-alo} {flo} 0 0 0)
rlip slip loi_p 50
rlin slin loi_n 50
rlqp slqp loq_p 50
rlqn slqn loq_n 50
