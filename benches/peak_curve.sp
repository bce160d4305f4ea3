* dalo peak_curve: peak detector output against the tank swing, set by the reference current
.include ../cells/dalo_vco.spice
.include vco_code3.sp

.control
set num_threads=1
save xvco.tankp xvco.tankn vpeak

* The swing follows the tail current up to voltage limiting, so iref sweeps it.
let currents = vector(7)*10u + 30u
let point = 0
while point < 7
  let current = currents[point]
  alterparam iref_bias = $&current
  reset
  tran 2p 40n 0 4p

  let vd = v(xvco.tankp) - v(xvco.tankn)
  meas tran vd_max max vd from=30n to=40n
  meas tran vd_min min vd from=30n to=40n
  meas tran vpeak_avg avg v(vpeak) from=30n to=40n
  let swing = vd_max - vd_min
  let microamps = current*1e6
  if (swing > 0) and (vpeak_avg > 0)
    echo "iref_ua_point{$&point} = $&microamps"
    echo "swing_vpp_point{$&point} = $&swing"
    echo "vpeak_v_point{$&point} = $&vpeak_avg"
  else
    echo "peak_curve: no swing or no detector output at $&microamps uA"
  end
  destroy all
  let point = point + 1
end
.endc
.end
