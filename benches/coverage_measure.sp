* frequency of every code at both tuning ends, for either top cell and either pair of ends
* The including deck sets the codes that it runs, 0 to N-1, with a source vcodes (its dc value).

.ic v(xvco.tankp)={0.7+0.0005} v(xvco.tankn)={0.7-0.0005}

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save vdd tune_low tune_high xvco.tankp xvco.tankn div xvco.xmacro.xcore.b0u0_platep xvco.xmacro.xcore.b1u0_platep xvco.xmacro.xcore.b2u0_platep xvco.xmacro.xcore.b0u0_platen xvco.xmacro.xcore.b1u0_platen xvco.xmacro.xcore.b2u0_platen

* f_low[code] at the upper tuning end and f_high[code] at the lower
let f_low = 0*vector(8)
let f_high = 0*vector(8)
let plate_low = 0*vector(8)
let failures = 0
let divide_ratio_top = 0
let supply = 0
let tune_floor = 0
let tune_ceiling = 0
op
let supply = v(vdd)
let tune_floor = v(tune_low)
let tune_ceiling = v(tune_high)
destroy all
let codes = @vcodes[dc]

let code = 0
while code < codes
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4)
  let tune = 0
  while tune < 2
    let level0 = bit0*supply
    let level1 = bit1*supply
    let level2 = bit2*supply
    let level_tune = tune_floor + tune*(tune_ceiling - tune_floor)
    alter vbank0 dc = $&level0
    alter vbank1 dc = $&level1
    alter vbank2 dc = $&level2
    alter vtune dc = $&level_tune

    * 20 periods from 15 ns must fit in the run at the bottom of code 7
    * The top of the band also checks the divider, so it runs longer.
    let stop = 28n
    if (code = 0) and (tune = 0)
      let stop = 50n
    end
    tran 2p $&stop 0 4p

    let vd = v(xvco.tankp) - v(xvco.tankn)
    meas tran tank_first when vd=0 rise=1 td=15n
    meas tran tank_last when vd=0 rise=21 td=15n
    if tank_last > tank_first
      let frequency = 20/(tank_last - tank_first)/1e9
    else
      let frequency = 0
      let failures = failures + 1
    end
    if tune = 0
      let f_high[code] = frequency
    else
      let f_low[code] = frequency
    end

    * lowest voltage on any bank plate, on or off
    let lowest = vecmin(v(xvco.xmacro.xcore.b0u0_platep))
    foreach plate xvco.xmacro.xcore.b0u0_platen xvco.xmacro.xcore.b1u0_platep xvco.xmacro.xcore.b1u0_platen xvco.xmacro.xcore.b2u0_platep xvco.xmacro.xcore.b2u0_platen
      let candidate = vecmin(v($plate))
      if candidate < lowest
        let lowest = candidate
      end
    end
    if tune = 0
      let plate_low[code] = lowest
    else
      if lowest < plate_low[code]
        let plate_low[code] = lowest
      end
    end

    if (code = 0) and (tune = 0)
      let half = supply/2
      meas tran div_first when v(div)=half rise=1 td=20n
      meas tran div_last when v(div)=half rise=4 td=20n
      meas tran top_first when vd=0 rise=1 td=20n
      meas tran top_last when vd=0 rise=41 td=20n
      if (div_last > div_first) and (top_last > top_first)
        let divide_ratio_top = ((div_last - div_first)/3)/((top_last - top_first)/40)
      else
        let divide_ratio_top = 0
        let failures = failures + 1
      end
    end
    destroy all
    let tune = tune + 1
  end
  let code = code + 1
end

* codes run from high frequency (code 0) to low (code 7), so the last code run is the lowest
let plate_min_v = plate_low[0]
let f_max_ghz = f_high[0]
let f_min_ghz = f_low[0]
let code = 1
while code < codes
  if plate_low[code] < plate_min_v
    let plate_min_v = plate_low[code]
  end
  if f_high[code] > f_max_ghz
    let f_max_ghz = f_high[code]
  end
  if f_low[code] < f_min_ghz
    let f_min_ghz = f_low[code]
  end
  let code = code + 1
end
let margin_low_mhz = (2.35 - f_min_ghz)*1000
let margin_high_mhz = (f_max_ghz - 2.50)*1000

* overlap of codes c and c+1, counted where the stretch between the bottom of code c and
* the top of code c+1 (an overlap, or a gap) reaches into the band
* A wide code can hold a whole meeting point outside the band, and such a pair is not counted.
let overlap_min_mhz = 1000
let pairs = 0
let code = 0
while code < codes - 1
  let upper = f_low[code]
  let lower = f_high[code + 1]
  let bottom = upper
  let top = lower
  if lower < upper
    let bottom = lower
    let top = upper
  end
  if (top >= 2.35) and (bottom <= 2.50)
    let pairs = pairs + 1
    let overlap = (lower - upper)*1000
    if overlap < overlap_min_mhz
      let overlap_min_mhz = overlap
    end
  end
  let code = code + 1
end
if pairs = 0
  let failures = failures + 1
  echo "coverage: no pair of adjacent codes meets inside the band"
end

if failures = 0
  let code = 0
  while code < codes
    let low = f_low[code]
    let high = f_high[code]
    let plate = plate_low[code]
    echo "f_low_code{$&code}_ghz = $&low"
    echo "f_high_code{$&code}_ghz = $&high"
    echo "plate_min_code{$&code}_v = $&plate"
    let code = code + 1
  end
  echo "f_min_ghz = $&f_min_ghz"
  echo "f_max_ghz = $&f_max_ghz"
  echo "margin_low_mhz = $&margin_low_mhz"
  echo "margin_high_mhz = $&margin_high_mhz"
  echo "overlap_min_mhz = $&overlap_min_mhz"
  echo "overlap_pairs = $&pairs"
  echo "divide_ratio_top = $&divide_ratio_top"
  echo "plate_min_v = $&plate_min_v"
else
  echo "coverage: $&failures runs gave no frequency or division"
end
.endc
