* Phase margin at each OUT level of $levels, from voltage and current injection at Vprobe and Iprobe
* An included file that opens with .control leaves ngspice with an empty netlist, so keep
* these comment lines above it.
.control
set num_threads=1
let pm_deg = 1000
let fc_min_mhz = 1e6
let fc_max_mhz = 0
let level_miss_mv = 0
let low_phase_deg = 0
let failed = 0
foreach level $levels
  alterparam target = $level
  reset
  op
  let miss = 1000*abs(v(out) - $level)
  if miss > level_miss_mv
    let level_miss_mv = miss
  end
  echo "op at $level: out = $&v(out) col = $&v(col)"
  if miss > 10
    echo "Loop margin fails at $level V: the operating point left OUT more than 10 mV from its target"
    let failed = 1
  end

  * voltage injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1e3 1e10
  let tv = -v(outa)/v(out)
  set voltage_run = $curplot

  * current injection
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1e3 1e10
  let ia = i(vprobe)
  let ti = ia/(1 - ia)
  let tv = {$voltage_run}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(t)

  * phase counted from the first point
  * cph() is continuous over the sweep. We fold its first value into -180 to 180 and shift the
  * whole curve with it, so negative feedback reads 0 there and the margin is 180 plus the phase.
  let tph = 180/pi*cph(t)
  let turns = floor((tph[0] + 180)/360)
  let tph = tph - 360*turns
  let low_phase = tph[0]
  write loop_{$level}.raw tmag tph
  if abs(low_phase) > abs(low_phase_deg)
    let low_phase_deg = low_phase
  end
  if abs(low_phase) > 90
    echo "Loop margin fails at $level V: the loop phase at the lowest frequency is $&low_phase deg, more than 90 deg from negative feedback"
    let failed = 1
  end

  * crossover
  * A failed meas keeps the old value, so each result starts out impossible.
  let fcross = -1
  meas ac fcross when tmag=1 fall=1
  if fcross <= 0
    echo "Loop margin fails at $level V: the loop gain has no unity-gain crossing in the sweep"
    let failed = 1
  else
    let phcross = 1e6
    meas ac phcross find tph at=fcross
    let margin = 180 + phcross
    echo "at $level: phase margin $&margin deg, crossover $&fcross Hz"
    if abs(margin) > 180
      echo "Loop margin fails at $level V: the phase margin lies outside -180 to 180 deg"
      let failed = 1
    end
    if margin < pm_deg
      let pm_deg = margin
    end
    if fcross/1e6 < fc_min_mhz
      let fc_min_mhz = fcross/1e6
    end
    if fcross/1e6 > fc_max_mhz
      let fc_max_mhz = fcross/1e6
    end
  end
end

if failed = 0
  print pm_deg fc_min_mhz fc_max_mhz level_miss_mv low_phase_deg
end
.endc
