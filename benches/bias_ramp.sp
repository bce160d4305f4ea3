* dalo bias ramp: the tail's current after supply ramps of 1 ns to 10 us, kick and filter as drawn
.param iref_bias=60u

vdd vdd 0 pwl(0 0 1n {vdd})
iref iref 0 pwl(0 0 1n {iref_bias})

* mirror diode and tail as in the core, the tail's drain 0.9 V under vdd as over the steady cycles
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=9.3 as=9.3 pd=3.5 ps=3.5
xtail0 tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=880 l=1 nf=88 ad=136.4 as=136.4 pd=50.6 ps=50.6
xtail1 tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=880 l=1 nf=88 ad=136.4 as=136.4 pd=50.6 ps=50.6
btail tail 0 v=max(v(vdd) - 0.9, 0)

xbias vdd 0 iref vbias dalo_bias
.csparam full_supply={vdd}
.csparam full_iref={iref_bias}

.control
set num_threads=1

* steady tail current at the full supply
alter @vdd[pwl] = [ 0 $&full_supply 1 $&full_supply ]
alter @iref[pwl] = [ 0 $&full_iref 1 $&full_iref ]
op
let steady_ma = 1e3*abs(i(btail))
set opplot = $curplot
echo "tail_steady_ma = $&steady_ma"

* Each ramp runs 30 us, twelve of the filter's time constants.
save i(btail)
foreach ramp 1n 100n 1u 3u 10u
  alter @vdd[pwl] = [ 0 0 $ramp $&full_supply ]
  alter @iref[pwl] = [ 0 0 $ramp $&full_iref ]
  tran 0.1n 30u 0 20n
  let tail_ma = 1e3*abs(i(btail))
  let half = 0.5*{$opplot}.steady_ma
  meas tran t_half when tail_ma=half cross=1
  meas tran peak_ma max tail_ma
  meas tran end_ma find tail_ma at=30u
  let t_half_ns = 1e9*t_half
  echo "tail_half_ns_$ramp = $&t_half_ns"
  echo "tail_peak_ma_$ramp = $&peak_ma"
  echo "tail_end_ma_$ramp = $&end_ma"
  destroy $curplot
end
.endc
.end
