belcross peak detector transfer, 0.6 to 2.0 Vpp at 2.5 GHz

.param fc=2.5e9 twopi=6.283185307
.param rtank=165 ctank=4.2p ltank={1/((twopi*fc)*(twopi*fc)*ctank)}
.param vcm=1.1
.param tstart=120n hold=80n
.csparam tstart={tstart} hold={hold}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref 0 vbn 200u
Rref vbn 0 1meg
Xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the mirror diode in tail_mirror

* TEST ENABLE
Vten ten_src 0 pulse(0 {vdd} 5n 100p 100p 1 2)
Rten ten_src test_en 100

* SLAB 0 ENDS
* Each end is the tank's own node: 165 ohm, 4.2 pF and the inductance that
* resonates it at fc, driven by a sine current whose amplitude steps up every
* hold on a zero crossing.
Vcm cm 0 {vcm}
Lp inp cm {ltank}
Rp inp cm {rtank}
Cp inp 0 {ctank}
Ln inn cm {ltank}
Rn inn cm {rtank}
Cn inn 0 {ctank}
Bp cm inp i={(0.6+0.2*min(7,floor(max(time-tstart,0)/hold)))/4/rtank*sin(twopi*fc*time)}
Bn cm inn i={-(0.6+0.2*min(7,floor(max(time-tstart,0)/hold)))/4/rtank*sin(twopi*fc*time)}

* DEVICE UNDER TEST
Xdet vdd 0 vbn test_en inp inn det_out peak_detector

* TESTER PIN
Cpin det_out 0 5p
Rpin det_out 0 1meg

.save v(det_out) i(Vdd)
.tran 4p 760n 0 4p

.control
set num_threads=1
run

* An avg measure whose window runs past the end returns 0 without an error,
* so every window is checked against the simulated time first.
let tstop = time[length(time) - 1]
set dot = "."
let k = 0
let missing = 0
let drift_worst = 0
while k < 8
  let tend = tstart + (k + 1) * hold
  let tbegin = tend - 4n
  let tearly = tend - 20n
  let tearly_begin = tearly - 4n
  let det = -1e30
  let early = -1e30
  if tend <= tstop
    meas tran det avg v(det_out) from=$&tbegin to=$&tend
    meas tran early avg v(det_out) from=$&tearly_begin to=$&tearly
  end
  if det < -1e29 | early < -1e29
    let missing = missing + 1
  else
    let drift = abs(det - early) * 1000
    if drift > drift_worst
      let drift_worst = drift
    end
    let amp = 60 + 20 * k
    let amp_whole = floor(amp / 100)
    let amp_frac = amp - 100 * amp_whole
    let a1 = floor(amp_frac / 10)
    let a2 = amp_frac - 10 * a1
    let units = floor(abs(det) * 10000 + 0.5)
    let whole = floor(units / 10000)
    let frac = units - whole * 10000
    let d1 = floor(frac / 1000)
    let d2 = floor(frac / 100) - 10 * d1
    let d3 = floor(frac / 10) - 100 * d1 - 10 * d2
    let d4 = frac - 1000 * d1 - 100 * d2 - 10 * d3
    if det < 0
      echo "point: amp_vpp $&amp_whole$dot$&a1$&a2 det_v -$&whole$dot$&d1$&d2$&d3$&d4"
    else
      echo "point: amp_vpp $&amp_whole$dot$&a1$&a2 det_v $&whole$dot$&d1$&d2$&d3$&d4"
    end
  end
  let k = k + 1
end

if missing = 0
  echo "det_drift_mv = $&drift_worst"
end

let idd = -1e30
if tstop >= 760n
  meas tran idd avg i(Vdd) from=740n to=760n
end
let idd_off = -1e30
if tstop >= 4n
  meas tran idd_off avg i(Vdd) from=1n to=4n
end
if idd < -1e29
  let missing = missing + 1
else
  let idd_ma = -idd * 1000
  echo "det_idd_ma = $&idd_ma"
end
if idd_off < -1e29
  let missing = missing + 1
else
  let idd_off_ua = abs(idd_off) * 1e6
  echo "det_idd_off_ua = $&idd_off_ua"
end

if missing > 0
  echo "detector: $&missing measurements found no event"
  quit 1
end
quit 0
.endc
.end
