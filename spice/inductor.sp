* Lumped on-chip inductor, outside the mixer core
.subckt inductor a b l=1n
.param q=10 f0=5.25e9 fsr=20e9
.param rs={2*3.14159265*f0*l/q}
.param csh={1/((2*3.14159265*fsr)**2*l)}
lcoil a mid {l}
* metal temperature coefficient of the series loss
rloss mid b {rs} tc1=3.5e-3
cshunt a b {csh}
.ends inductor
