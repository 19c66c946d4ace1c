* prescaler: loop EMF through cml_buffer, cml_divider_first and _second, cml_to_cmos and two tspc_divider to div_clk

* SUPPLIES
* Each block draws through its own meter.
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vbuffer vdd vdd_buffer 0
vdiv1 vdd vdd_div1 0
vdiv2 vdd vdd_div2 0
vconvert vdd vdd_convert 0
vtspc vdd vdd_tspc 0

* BIAS LINE
iref vdda vbn 200u
rref vdda vbn 1meg
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the mirror diode in tail_mirror

* ENABLE
ven en_drive 0 {vdd}
ren en_drive en 1k

* PICK-UP LOOP
* Each half of the loop is its EMF behind 0.5 nH and 0.525 ohm, returned to the
* buffer's centre-tap bias. The sine starts at zero, so the chain leaves its
* operating point by itself.
vemfp emfp ct sin(0 0.075 2e9)
rloopp emfp loopp 0.525
lloopp loopp inp 0.5n
vemfn emfn ct sin(0 -0.075 2e9)
rloopn emfn loopn 0.525
lloopn loopn inn 0.5n

* CHAIN
xbuffer vdd_buffer 0 vbn inp inn ct clk_p clk_n cml_buffer
xdiv1 vdd_div1 0 vbn clk_p clk_n div1_p div1_n cml_divider_first
xdiv2 vdd_div2 0 vbn div1_p div1_n div2_p div2_n cml_divider_second
xconvert vdd_convert 0 vbn en div2_p div2_n cmos4 cml_to_cmos
xtspc1 vdd_tspc 0 cmos4 cmos8 tspc_divider
xtspc2 vdd_tspc 0 cmos8 div_clk tspc_divider

* START KICK
* Both dividers are symmetric, so nothing in the netlist moves them off their
* balanced state. 20 fC into one master node of each at the start of every run
* does, and the start no longer rests on numerical noise.
ikick1 0 xdiv1.mp pwl(0 0 10p 0 20p 2m 30p 0)
ikick2 0 xdiv2.mp pwl(0 0 10p 0 20p 2m 30p 0)

* PIN LOADS
cpin_p clk_p 0 50f
cpin_n clk_n 0 50f
cpin_div div_clk 0 50f
ccounter div_clk 0 10f

.save v(clk_p) v(clk_n) v(div_clk) v(vdd) i(vsup)
.save i(vbuffer) i(vdiv1) i(vdiv2) i(vconvert) i(vtspc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach mhz 2000 2250 2500 2750 3000
  echo "run at $mhz MHz"
  let fhz = $mhz * 1e6
  alter @vemfp[sin] = [ 0 0.075 $&fhz ]
  alter @vemfn[sin] = [ 0 -0.075 $&fhz ]

  * The first 24 carrier cycles hold the start from the operating point and
  * are not saved. The 84 saved cycles hold at least four whole div_clk periods.
  let tstart = 24 / fhz
  let tstop = 108 / fhz
  tran 1p $&tstop $&tstart 4p
  let points = 1e12 / fhz
  set points = "$&points"
  set frequency = "$&fhz"

  * SUPPLY CURRENT
  let iavg = 1
  meas tran iavg avg i(vsup)
  if iavg < 0
    let idd_ma = -1000 * iavg
    echo "idd_ma = $&idd_ma"
  else
    echo "supply current not measured at $mhz MHz"
    set failed
  end
  foreach block buffer div1 div2 convert tspc
    let block_avg = -1
    meas tran block_avg avg i(v$block)
    if block_avg > 0
      let block_ma = 1000 * block_avg
      echo "{$block}_ma = $&block_ma"
    else
      echo "$block current not measured at $mhz MHz"
      set failed
    end
  end

  * DIVIDE RATIO
  let half = vecmax(v(vdd)) / 2
  let cycles_min = 1e30
  let cycles_max = 0
  let found = 0
  foreach edge 1 2 3 4 5
    let tedge = -1
    meas tran tedge when v(div_clk)=$&half rise=$edge
    if tedge > 0
      if found > 0
        let cycles = (tedge - tlast) * fhz
        if cycles < cycles_min
          let cycles_min = cycles
        end
        if cycles > cycles_max
          let cycles_max = cycles
        end
      end
      let tlast = tedge
      let found = found + 1
    end
  end
  if found = 5
    echo "div_cycles_min = $&cycles_min"
    echo "div_cycles_max = $&cycles_max"
  else
    echo "only $&found div_clk rising edges at $mhz MHz"
    set failed
  end

  wrdata prescaler_{$mhz}.dat v(clk_p,clk_n) v(div_clk)

  * LOWEST CARRIER SWING
  * The saved carrier is read on a 1 ps grid and the smallest peak-to-peak
  * of its 83 whole cycles is kept.
  let diff = v(clk_p) - v(clk_n)
  linearize diff
  let total = length(diff)
  let lowest = 1e30
  let cycle = 0
  while cycle < 83
    let first = floor(cycle * $points)
    let last = floor((cycle + 1) * $points)
    if last < total
      let swing = vecmax(diff[$&first,$&last]) - vecmin(diff[$&first,$&last])
      if swing < lowest
        let lowest = swing
      end
    end
    let cycle = cycle + 1
  end
  if lowest < 1e30
    echo "clk_vpp = $&lowest"
  else
    echo "carrier swing not measured at $mhz MHz"
    set failed
  end
  destroy all
end

if $?failed
  quit 1
end
.endc

.end
