* dalo balance: operating point of the pairs and the tail at code 3 and mid-tune
.include ../cells/dalo_vco.spice
.include vco_code3.sp

.control
set num_threads=1
op

* stack at the balance point, which is the state at start-up
let vsd_tail = v(vdd) - v(xvco.xmacro.tail)
let vsg_pmos = v(xvco.xmacro.tail) - v(xvco.tankp)
let vgs_nmos = v(xvco.tankp)
echo "vsd_tail_start_v = $&vsd_tail"
echo "vsg_pmos_start_v = $&vsg_pmos"
echo "vgs_nmos_start_v = $&vgs_nmos"

* small-signal gm of one device of each pair
let gm_n = @m.xvco.xmacro.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_p = @m.xvco.xmacro.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm]
let vdsat_tail = @m.xvco.xmacro.xcore.xtail0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_nmos_ms = gm_n*1e3
let gm_pmos_ms = gm_p*1e3
let gm_ratio = gm_n/gm_p
echo "vdsat_tail_start_v = $&vdsat_tail"
echo "gm_nmos_ms = $&gm_nmos_ms"
echo "gm_pmos_ms = $&gm_pmos_ms"
echo "gm_ratio = $&gm_ratio"
.endc
.end
