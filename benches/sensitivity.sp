* sensitivity: smallest differential sine that cml_divider_first divides by two, against frequency, loaded by the second divider

* SUPPLIES
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vdiv vdd vdd_div 0

* BIAS LINE
iref vdda vbn 200u
rref vdda vbn 1meg
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the mirror diode in tail_mirror

* CLOCK LEVEL
* A buffer with its inputs on its own centre tap gives the level that
* clk_p and clk_n sit at in the macro. It drives nothing here.
xbuffer vdda 0 vbn ct ct ct level_p level_n cml_buffer
clevel_p level_p 0 50f
clevel_n level_n 0 50f

* CLOCK
* vcm takes the buffer's level after the operating point. Each sine carries
* a quarter of the differential peak-to-peak.
vcm cm 0 1.4
vclkp clk_p cm sin(0 0 1e9)
vclkn clk_n cm sin(0 0 1e9)
cpin_p clk_p 0 50f
cpin_n clk_n 0 50f

* DIVIDER
* The second divider loads the outputs as in the macro, on its own supply so
* that div_ma stays the first divider's. Unloaded, the curve read 19 to 24%
* higher over the band.
xdiv1 vdd_div 0 vbn clk_p clk_n div_p div_n cml_divider_first
xdiv2 vdda 0 vbn div_p div_n load_p load_n cml_divider_second
cw_div_p div_p 0 10f
cw_div_n div_n 0 10f
eout outd 0 div_p div_n 1

* START KICK
* The divider is symmetric and would rest at its balanced state without input.
ikick 0 xdiv1.mp pwl(0 0 10p 0 20p 2m 30p 0)

.save v(outd) v(clk_p) v(clk_n) v(level_p) v(level_n) i(vdiv)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let level = (v(level_p) + v(level_n)) / 2
if level < 0.5
  echo "error: no clock level from the buffer"
  quit 1
end
echo "clk_cm_v = $&level"
alter vcm dc = $&level
destroy all

* SELF-OSCILLATION
alter @vclkp[sin] = [ 0 0 1e9 ]
alter @vclkn[sin] = [ 0 0 1e9 ]
tran 2p 30n 10n 2p
let swing = vecmax(v(outd)) - vecmin(v(outd))
let t_first = -1
let t_last = -1
meas tran t_first when v(outd)=0 rise=1 > /dev/null
meas tran t_last when v(outd)=0 rise=41 > /dev/null
if swing < 0.3 or t_first < 0 or t_last <= t_first
  echo "error: the divider does not oscillate without input"
  quit 1
end
let self_osc = 40 / (t_last - t_first) / 1e6
let div_ma = 1000 * mean(i(vdiv))
echo "self_osc_mhz = $&self_osc"
echo "div_ma = $&div_ma"
wrdata self_osc.dat v(outd)
destroy all

* SENSITIVITY
* Amplitudes are mV peak-to-peak differential, bisected on a log scale
* after the top is tried. A run divides by two when its output swings
* 0.3 V and every judged rising crossing lies within 0.1 input cycle of a
* two-cycle grid, which rejects feedthrough, odd ratios and slow slips.
let settle = 60
let judged = 44
let edges = 21
let low_mv = 1
let high_mv = 1600

foreach mhz 1000 1250 1500 1750 2000 2250 2500 2750 3000 3500 4000 4500 5000 5500 6000 6500 7000 7500 8000 8250 8500 8750 9000 9250 9500 9750 10000 10250 10500 10750 11000 11250 11500 11750 12000 12500 13000 14000
  let fhz = $mhz * 1e6
  let tstart = settle / fhz
  let tstop = (settle + judged) / fhz
  let tstep = 1 / fhz / 40
  let tmax = 1 / fhz / 50
  set lower = "$&low_mv"
  set upper = "$&high_mv"
  set amplitude = "$&high_mv"
  set pass_mv = 0
  set fail_mv = 0
  set trial = 0
  repeat 10
    let peak = $amplitude / 4000
    alter @vclkp[sin] = [ 0 $&peak $&fhz ]
    alter @vclkn[sin] = [ 0 -$&peak $&fhz ]
    tran $&tstep $&tstop $&tstart $&tmax

    * DIVIDE BY TWO
    let divides = 1
    let swing = vecmax(v(outd)) - vecmin(v(outd))
    if swing < 0.3
      let divides = 0
    end
    let t_first = -1
    meas tran t_first when v(outd)=0 rise=1 > /dev/null
    if t_first < 0
      let divides = 0
    end
    let edge = 2
    while edge <= edges and divides = 1
      let t_edge = -1
      meas tran t_edge when v(outd)=0 rise=$&edge > /dev/null
      let slip = abs((t_edge - t_first) * fhz - 2 * (edge - 1))
      if t_edge < 0 or slip > 0.1
        let divides = 0
      end
      let edge = edge + 1
    end

    if divides = 1
      set pass_mv = "$amplitude"
      set upper = "$amplitude"
      wrdata pass_{$mhz}.dat v(clk_p,clk_n) v(outd)
    else
      set fail_mv = "$amplitude"
      set lower = "$amplitude"
      wrdata fail_{$mhz}.dat v(clk_p,clk_n) v(outd)
    end
    destroy all
    if $trial = 0 and $pass_mv = 0
      break
    end
    let next = sqrt($lower * $upper)
    set amplitude = "$&next"
    set trial = 1
  end
  if $pass_mv > 0
    echo "point: mhz $mhz pass_mv $pass_mv fail_mv $fail_mv divides 1"
  else
    echo "point: mhz $mhz pass_mv 0 fail_mv $fail_mv divides 0"
  end
end
.endc

.end
