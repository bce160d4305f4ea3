* noise generators of one kit MOSFET and one poly resistor, held at its drain
* Run from a folder that holds the corner's model includes as header.spice.
.include header.spice
vg g 0 0.8
vhold d 0 0.9 ac 1
xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
xr d mid 0 sky130_fd_pr__res_high_po w=0.35 l=10
rin mid 0 1k
hout out 0 vhold 1

.control
set num_threads=1
set filetype=ascii
noise v(out) vhold lin 2 2.4g 2.401g 1
setplot previous
write point0_p_white.raw
.endc
.end
