* dalo_bias: corner frequency of the tail's bias filter between the mirror diode and the tail gate
.param iref_bias=60u

vdd vdd 0 {vdd}

* Mirror diode and tail as in the core, so the filter sees the diode's 1/gm at its input
* and the tail's gate capacitance at its output. The tail's drain is held 0.9 V under vdd,
* in saturation as over the steady cycles (0.7 V under vdd on average at tt).
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=9.3 as=9.3 pd=3.5 ps=3.5
iref iref 0 dc {iref_bias} ac 1
xtail0 tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=880 l=1 nf=88 ad=136.4 as=136.4 pd=50.6 ps=50.6
xtail1 tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=880 l=1 nf=88 ad=136.4 as=136.4 pd=50.6 ps=50.6
vtail tail 0 {vdd-0.9}

xbias vdd 0 iref vbias dalo_bias

.control
set num_threads=1
save iref vbias
ac dec 100 100 100meg

let gain = db(v(vbias)/v(iref))
let low = gain[0]
let corner_db = low - 3
let f3 = -1
meas ac f3 when gain=corner_db fall=1
if (low > -1) and (low < 1) and (f3 > 0)
  let corner_khz = f3/1000
  echo "corner_khz = $&corner_khz"
else
  echo "corner_khz: no -3 dB point below 100 MHz, or the filter passes $&low dB at 100 Hz"
end
.endc
.end
