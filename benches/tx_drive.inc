* Bench drive of tx_top: baseband and quadrature LO, each from 50 ohm
* Parameters: abb (peak a leg), fb, tbb (tone start), off_i and off_q (differential DC),
* alo (LO EMF peak a leg), flo.

* baseband, I = cos and Q = sin, common mode 0.2 V; the tone ramps on over 2 ns from tbb, and
* before that each channel holds only its DC offset
bbip sbip 0 V = {0.2+off_i/2} + {abb}*cos(6.283185307*{fb}*(time-{tbb}))*max(0, min(1, (time-{tbb})/2e-9))
bbin sbin 0 V = {0.2-off_i/2} - {abb}*cos(6.283185307*{fb}*(time-{tbb}))*max(0, min(1, (time-{tbb})/2e-9))
bbqp sbqp 0 V = {0.2+off_q/2} + {abb}*sin(6.283185307*{fb}*(time-{tbb}))*max(0, min(1, (time-{tbb})/2e-9))
bbqn sbqn 0 V = {0.2-off_q/2} - {abb}*sin(6.283185307*{fb}*(time-{tbb}))*max(0, min(1, (time-{tbb})/2e-9))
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

