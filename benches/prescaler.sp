* dalo_prescaler: division at 2.45 GHz, the corner's top and 2.0 GHz, supply current, stopped clock
.include ../cells/dalo_prescaler.spice

.param vdd=1.8
.param fmain=2.45g
.param ftop={vdd > 1.9 ? 3.1g : (vdd < 1.7 ? 2.85g : 2.9g)}
.param flow=2.0g
.param tedge=40p

* Supplies
* Each divider has its own supply so that the 2.45 GHz one is measured alone.
vmain vdd_main 0 {vdd}
vtop vdd_top 0 {vdd}
vlow vdd_low 0 {vdd}
vidle vdd_idle 0 {vdd}
vdrv vdd_drv 0 {vdd}

* Parameters read back by the control block
vpvdd pvdd 0 {vdd}
vpmain pmain 0 {fmain/1g}
vptop ptop 0 {ftop/1g}
vplow plow 0 {flow/1g}

* Clock drivers
* A pulse with 40 ps edges drives a copy of the buffer output inverter.
vsmain in_main 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fmain-tedge} {1/fmain})
vstop in_top 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/ftop-tedge} {1/ftop})
vslow in_low 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flow-tedge} {1/flow})
xdn_main clk_main in_main 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp_main clk_main in_main vdd_drv vdd_drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_top clk_top in_top 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp_top clk_top in_top vdd_drv vdd_drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_low clk_low in_low 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp_low clk_low in_low vdd_drv vdd_drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Stopped clocks
* Eight cycles at 2.45 GHz, then clk_hi rests at vdd and clk_lo at vss.
vshi in_hi 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fmain-tedge} {1/fmain} 8)
vslo in_lo 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fmain-tedge} {1/fmain} 8)
xdn_hi clk_hi in_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp_hi clk_hi in_hi vdd_drv vdd_drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_lo clk_lo in_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp_lo clk_lo in_lo vdd_drv vdd_drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Dividers
xmain vdd_main 0 clk_main div_main dalo_prescaler
xtop vdd_top 0 clk_top div_top dalo_prescaler
xlow vdd_low 0 clk_low div_low dalo_prescaler
xidle_hi vdd_idle 0 clk_hi div_hi dalo_prescaler
xidle_lo vdd_idle 0 clk_lo div_lo dalo_prescaler

* Counter clock pins and wire
xln_main out_main div_main 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_main out_main div_main vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xln_top out_top div_top 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_top out_top div_top vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xln_low out_low div_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_low out_low div_low vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xln_hi out_hi div_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_hi out_hi div_hi vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xln_lo out_lo div_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_lo out_lo div_lo vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_main div_main 0 3f
cw_top div_top 0 3f
cw_low div_low 0 3f
cw_hi div_hi 0 3f
cw_lo div_lo 0 3f

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save div_main div_top div_low div_hi div_lo vmain#branch pvdd pmain ptop plow
tran 1p 44n 0 4p

let half = v(pvdd)[0]/2
let fmain = v(pmain)[0]*1e9
let ftop = v(ptop)[0]*1e9
let flow = v(plow)[0]*1e9

* Division from rising-edge periods after the first output edge
let t1 = -1
let t2 = -1
meas tran t1 when v(div_main)=half rise=2
meas tran t2 when v(div_main)=half rise=6
if t1 > 0 and t2 > t1
  let ratio = fmain*(t2-t1)/4
  echo "divide_ratio = $&ratio"
  let iavg = 1
  meas tran iavg avg vmain#branch from=t1 to=t2
  if iavg < 0
    let ima = -1000*iavg
    echo "supply_ma = $&ima"
  end
else
  echo "divide_ratio: fewer than 6 output edges at 2.45 GHz"
end

let t3 = -1
let t4 = -1
meas tran t3 when v(div_top)=half rise=2
meas tran t4 when v(div_top)=half rise=6
if t3 > 0 and t4 > t3
  let ratio_top = ftop*(t4-t3)/4
  echo "divide_ratio_top = $&ratio_top"
else
  echo "divide_ratio_top: fewer than 6 output edges at the top frequency"
end

let t5 = -1
let t6 = -1
meas tran t5 when v(div_low)=half rise=2
meas tran t6 when v(div_low)=half rise=5
if t5 > 0 and t6 > t5
  let ratio_low = flow*(t6-t5)/3
  echo "divide_ratio_low = $&ratio_low"
else
  echo "divide_ratio_low: fewer than 5 output edges at 2.0 GHz"
end

* Stopped clock: div crossings of mid-rail from 5 ns on, both rails
let points = length(time)
let late = time gt 5n
let over_hi = v(div_hi) gt half
let over_lo = v(div_lo) gt half
let steps_hi = abs(over_hi[1,points-1] - over_hi[0,points-2]) * late[1,points-1]
let steps_lo = abs(over_lo[1,points-1] - over_lo[0,points-2]) * late[1,points-1]
let idle_edges = floor((mean(steps_hi) + mean(steps_lo)) * (points-1) + 0.5)
echo "idle_div_edges = $&idle_edges"
rusage time
.endc
.end
