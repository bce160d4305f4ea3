* dalo_prescaler alone: division by 16 at 3.1 GHz
.include ../cells/dalo_prescaler.spice

.param vdd=1.8
.param fclk=3.1g
.param tedge=40p

* Supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}
vpvdd pvdd 0 {vdd}
vpclk pclk 0 {fclk/1g}

* Clock through a copy of the buffer output inverter
vsclk in_clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
xdn clk in_clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp clk in_clk vdd_drv vdd_drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

xdut vdd_dut 0 clk div dalo_prescaler

* Counter clock pin and wire
xln out div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp out div vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw div 0 3f

.control
set num_threads=1
save div pvdd pclk
tran 1p 40n 0 4p

let half = v(pvdd)[0]/2
let fclk = v(pclk)[0]*1e9

* Division from three output periods after the first edge
let t1 = -1
let t2 = -1
meas tran t1 when v(div)=half rise=2
meas tran t2 when v(div)=half rise=5
if t1 > 0 and t2 > t1
  let ratio = fclk*(t2-t1)/3
  echo "divide_ratio = $&ratio"
else
  echo "divide_ratio: fewer than 5 output edges at 3.1 GHz"
end
rusage time
.endc
.end
