* tester reference, counter and count error of the count bench, for either top cell

* tester reference, a 100 MHz sine through 50 ohm into the pad
* A pulse source puts a breakpoint at each edge. With the tank dead the run steps evenly at
* 4 ps, lands a few zeptoseconds short of an edge that is off that grid, and stops on
* "Timestep too small" (ss_cold). A sine has no breakpoints.
vref ref_src 0 sin({vdd/2} {vdd/2} 100meg 0 0 -90)
rref_src ref_src ref_clk 50
cref_pad ref_clk 0 1p

* reset, then start once the reference domain is out of reset
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 18n 0 18.1n {vdd} 40n {vdd} 40.1n 0)
rstart start_src start 50

* counter inputs, k = 4 from the rails
ato_logic [ref_clk rst_n start div 0 vdd 0 0] [ref_d rst_d start_d div_d k3_d k2_d k1_d k0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* band limits 0 and 8191 are the wrapper's defaults
acounter [ref_d rst_d start_d div_d k3_d k2_d k1_d k0_d]
+ [gate_d done_d error_d pass_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] dalo_counter
.model dalo_counter d_cosim simulation="$ROOT/build/cosim/dalo_counter_cosim.so" delay=10p

* the reference current's setting, read back before the run
vlevel_iref iref_level 0 {iref_bias}

* readback, 0 or 1 V
aread [gate_d done_d error_d pass_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [gate done error pass c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save xvco.tankp xvco.tankn gate done error pass c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
* The gate is open from 103 to 263 ns. The run ends once done is raised, about 30 ns after
* the gate closes, or 640 ns later when no acknowledge comes back from a dead prescaler.
stop when v(done) > 0.99

* With iref at 0 nothing oscillates until the time-out, and a 4 ps ceiling on the step cost
* about 280 CPU-seconds. The ceiling is then 40 ps, still 250 points a reference period, and
* the step control would shorten the step for any tank that did start.
let step_ceiling = 4p
if @vlevel_iref[dc] < 1e-9
  let step_ceiling = 40p
end
tran 2p 1000n 0 $&step_ceiling

* counter outputs at the end of the run
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12
  let count = count + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let counter_done = done[last] gt 0.5
let counter_error = error[last] gt 0.5
let counter_pass = pass[last] gt 0.5
let unflagged_count = count * (1 - counter_error)

* tank frequency over the gate
* About 390 tank periods fit in the window. A ten-period estimate sets how many whole
* periods to span, one short of the close so that the last crossing stays inside.
let vd = v(xvco.tankp) - v(xvco.tankn)
let t_open = -1
let t_close = -1
let tank_first = -1
let tank_tenth = -1
let tank_last = -1
meas tran t_open when gate=0.5 rise=1
meas tran t_close when gate=0.5 fall=1
meas tran tank_first when vd=0 rise=1 td=$&t_open
meas tran tank_tenth when vd=0 rise=11 td=$&t_open
let periods = 0
if tank_tenth gt tank_first
  let periods = floor((t_close - tank_first) * 10 / (tank_tenth - tank_first)) - 1
  let last_rise = periods + 1
  meas tran tank_last when vd=0 rise=$&last_rise td=$&t_open
end

* Count and flags are printed as the tester reads them at the end, 0 while nothing is latched.
echo "count = $&count"
echo "counter_done = $&counter_done"
echo "counter_error = $&counter_error"
echo "counter_pass = $&counter_pass"
echo "unflagged_count = $&unflagged_count"

if (t_open gt 0) and (t_close gt t_open) and (tank_first gt t_open) and (tank_last gt tank_first) and (tank_last lt t_close) and (periods ge 10)
  let window = 16 / 100e6
  let window_ns = (t_close - t_open) * 1e9
  let f_tank = periods / (tank_last - tank_first)
  let f_tank_ghz = f_tank / 1e9
  let error_counts = abs(count - f_tank * window / 16)
  echo "window_ns = $&window_ns"
  echo "f_tank_ghz = $&f_tank_ghz"
  echo "error_counts = $&error_counts"
else
  echo "count: no gate or no tank crossings inside it"
end
.endc
