* Loop gain at each OUT level of the deck's list, by voltage and current injection at the probe
.include loop.inc

* COL's DC path: a bounded servo through 100 MOhm holds OUT at its target against the pair's
* gate leakage. Its slope of 10 adds 1e-7 S beside Cf, under 1 % of Cf's admittance above 3 MHz.
Eservo srv 0 vol='vcm + 0.2*tanh(50*(v(out) - target))'
RDC srv col 100meg
* Newton finds this high-gain loop's operating point at slow_cold only with a shunt of
* 1 TOhm on every node, ten thousand times above COL's DC path.
.option rshunt=1e12
.nodeset v(out)={target} v(col)={vcm}

.control
set num_threads=1
let pm_deg = 1000
let fc_min_mhz = 1e6
let fc_max_mhz = 0
let level_miss_mv = 0
foreach level $levels
  alterparam target = $level
  reset
  op
  let miss = 1000*abs(v(out) - $level)
  if miss > level_miss_mv
    let level_miss_mv = miss
  end
  echo "op at $level: out = $&v(out) col = $&v(col)"
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1e3 1e10
  let tv = -v(outa)/v(out)
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1e3 1e10
  let ia = i(vprobe)
  let ti = ia/(1 - ia)
  let tv = {$voltage_run}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  meas ac fcross when tmag=1 fall=1
  meas ac phcross find tph at=fcross
  meas ac low_phase find tph at=1e4
  let margin = 180 + phcross - 360*floor((low_phase + 180)/360)
  echo "at $level: phase margin $&margin deg, crossover $&fcross Hz"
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
print pm_deg fc_min_mhz fc_max_mhz level_miss_mv
if level_miss_mv > 10
  echo Error: the operating point left OUT more than 10 mV from its target
end
.endc
