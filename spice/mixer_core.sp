* Mixer core: I and Q Gilbert cells with triode-degenerated PMOS Gm pairs
.subckt gm_cell in_p in_n src_p src_n fold_p fold_n
* input pair, 25/0.3 at 0.53 mA a side; bulk on its own source kills body effect. Ten 2.5 um
* fingers, as drawn in two interdigitated halves
xm1p fold_p in_p src_p src_p sg13_lv_pmos w=25u l=0.3u ng=10
xm1n fold_n in_n src_n src_n sg13_lv_pmos w=25u l=0.3u ng=10
* triode degeneration, beta1/beta2 = 4.7 (a = 1 + beta1/(4 beta2) = 2.18). 5.4 gave the flattest
* gm at tt, but with saturated tails the drawn cell fell to 0.45 mS at ss_cold, where the
* device's Vov is least; 5.3 um wide holds 0.47 to 0.6 mS over the corners
xm2p src_p in_p mid src_p sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2n mid in_n src_n src_n sg13_lv_pmos w=5.3u l=0.3u ng=1
.ends gm_cell

.subckt switch_quad fold_p fold_n lo_p lo_n out_p out_n vss
* small Vov for clean switching at -3 dBm LO, kept small for drain capacitance
xs1 out_p lo_p fold_p vss sg13_lv_nmos w=8u l=0.13u ng=4
xs2 out_n lo_n fold_p vss sg13_lv_nmos w=8u l=0.13u ng=4
xs3 out_n lo_p fold_n vss sg13_lv_nmos w=8u l=0.13u ng=4
xs4 out_p lo_n fold_n vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends switch_quad

.subckt mixer_core bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n
+ si_p si_n sq_p sq_n fi_p fi_n fq_p fq_n out_p out_n vss
xgi bbi_p bbi_n si_p si_n fi_p fi_n gm_cell
xgq bbq_p bbq_n sq_p sq_n fq_p fq_n gm_cell
xqi fi_p fi_n loi_p loi_n out_p out_n vss switch_quad
* Q outputs crossed onto the shared load, so I LO_I - Q LO_Q gives the upper sideband
xqq fq_p fq_n loq_p loq_n out_n out_p vss switch_quad
.ends mixer_core
