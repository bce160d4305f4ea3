* supply power measurement of the power bench, for either top cell

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save vdd vdd#branch xvco.tankp xvco.tankn div
tran 2p 40n 0 4p

* average over a whole number of divider periods once settled
let half = vecmax(v(vdd))/2
meas tran t_a when v(div)=half rise=1 td=20n
meas tran t_b when v(div)=half rise=3 td=20n
let vd = v(xvco.tankp) - v(xvco.tankn)
meas tran vd_max max vd from=20n to=40n
if (t_b > t_a) and (vd_max > 0.3)
  meas tran i_avg avg vdd#branch from=$&t_a to=$&t_b
  let total_mw = -1e3*i_avg*vecmax(v(vdd))
  echo "total_mw = $&total_mw"
else
  echo "power: no steady oscillation and division in the window"
end
.endc
