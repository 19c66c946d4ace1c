fcount cosimulation smoke test, 8-cycle window at 50 MHz and 156.25 MHz

.param vdd=1.8
.csparam half={vdd/2}

* CLOCKS AND CONTROLS
Vref ref_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Rref ref_src ref_clk 50
Cref ref_clk 0 20f
Vdiv div_src 0 pulse(0 {vdd} 1.3n 100p 100p 3.1n 6.4n)
Rdiv div_src div_clk 50
Cdiv div_clk 0 20f
Vrst rst_src 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 20f
Vstart start_src 0 pwl(0 0 65n 0 65.1n {vdd})
Rstart start_src start 50
Cstart start 0 20f

* BRIDGES AND COUNTER
afcount_adc [start rst_n div_clk ref_clk] [dstart drst_n ddiv_clk dref_clk] fcount_adc
afcount [dstart drst_n ddiv_clk dref_clk] [dcount15 dcount14 dcount13 dcount12 dcount11 dcount10 dcount9 dcount8 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0 ddone dpass dtoo_low dtoo_high dgate] fcount_cosim
afcount_dac [dcount15 dcount14 dcount13 dcount12 dcount11 dcount10 dcount9 dcount8 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0 ddone dpass dtoo_low dtoo_high dgate] [count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass too_low too_high gate] fcount_dac
.model fcount_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model fcount_cosim d_cosim(simulation="ivlng" sim_args=["build/fcount_cosim.vvp" "+window=8" "+limit_low=20" "+limit_high=30"] delay=10e-12)
.model fcount_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)

.control
set num_threads=1
tran 10p 420n
let last = length(time) - 1

let done_ns = -1
meas tran done_ns when v(done)=$&half rise=1
if done_ns < 0
  echo "cosim_smoke: done never rose"
  quit 1
end
let done_ns = done_ns * 1e9
echo "done_ns = $&done_ns"

let count = 0
let weight = 1
let k = 0
while k < 16
  let bit = v(count$&k)[last]
  if bit > half
    let count = count + weight
  end
  let weight = weight * 2
  let k = k + 1
end
echo "cosim_count = $&count"
let passed = v(pass)[last] gt half
echo "cosim_pass = $&passed"

let edges = 0
let n = 1
let more = 1
while more > 0
  let edge = -1
  meas tran edge when v(div_clk)=$&half rise=$&n
  if edge < 0
    let more = 0
  else
    let level = -1
    meas tran level find v(gate) at=$&edge
    if level < 0
      echo "cosim_smoke: no gate level at a div_clk edge"
      quit 1
    end
    if level > half
      let edges = edges + 1
    end
    let n = n + 1
  end
end
let rises = n - 1
echo "div_clk_rises = $&rises"
echo "gated_edges = $&edges"

if count = edges
  quit 0
end
echo "cosim_smoke: count and gated edges differ"
quit 1
.endc
.end
