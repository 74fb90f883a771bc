* Lumped lattice balun, 200 ohm differential to 50 ohm single ended
.subckt balun in_p in_n out vss
* DC blocks
xcb_p in_p a cap_cmim w=30u l=30u
xcb_n in_n b cap_cmim w=30u l=30u
* Z0 = sqrt(200 * 50) = 100 ohm at 5.25 GHz: L = Z0/w, C = 1/(w Z0)
xla a out inductor l=3.03n
xcc b out cap_cmim w=14.2u l=14.2u
xcd a vss cap_cmim w=14.2u l=14.2u
xlb b vss inductor l=3.03n
.ends balun
