* system: whole macro as transistors from the settled ring state, fcount in d_cosim
.include "$ROOT/spice/ring.sp"
.include "$ROOT/spice/belcross.sp"

.param settle_force=0 tank_mean=1.0 seed_q=0

* NEWTON TOLERANCE
* At the default reltol of 1e-3 each step leaves a residue that collects on
* the varactor channels behind their 246 kohm, and the carrier drifts down by
* about 1.3 MHz every 40 ns at a 5 ps step. At 1e-5 it drifts by 0.11 MHz, the
* real settling of the channel line. xtrtol keeps the counter's code models
* from forcing trtol to 1, so the step control is the default one.
.options reltol=1e-5
.csparam half={vdd/2}
.csparam supply_level={vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg

* STATIC PINS
* Every block enabled, band code 01, Vtune at the centre of its range.
ven en_src 0 {vdd}
ren en_src en 100
vtest test_src 0 {vdd}
rtest test_src test_en 100
vband1 band1_src 0 0
rband1 band1_src band1 100
vband0 band0_src 0 {vdd}
rband0 band0_src band0 100
vtune vtune_src 0 0.9
rtune vtune_src vtune 1k

* MACRO
xtop vdd 0 iref en test_en band1 band0 vtune clk_p clk_n div_clk det_out belcross

* PIN LOADS
cpin_p clk_p 0 50f
cpin_n clk_n 0 50f
cpin_div div_clk 0 50f
cpin_det det_out 0 5p
rpin_det det_out 0 1meg

* TESTER CLOCK AND CONTROLS
* start rises at 65 ns, halfway between two ref_clk edges.
vref ref_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref ref_src ref_clk 50
cref ref_clk 0 20f
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 20f
vstart start_src 0 pwl(0 0 65n 0 65.1n {vdd})
rstart start_src start 50
cstart start 0 20f

* COUNTER
afcount_adc [start rst_n div_clk ref_clk] [dstart drst_n ddiv_clk dref_clk] fcount_adc
afcount [dstart drst_n ddiv_clk dref_clk] [dcount15 dcount14 dcount13 dcount12 dcount11 dcount10 dcount9 dcount8 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0 ddone dpass dtoo_low dtoo_high dgate] fcount_cosim
afcount_dac [dcount15 dcount14 dcount13 dcount12 dcount11 dcount10 dcount9 dcount8 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0 ddone dpass dtoo_low dtoo_high dgate] [count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass too_low too_high gate] fcount_dac
.model fcount_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model fcount_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/fcount_cosim.vvp" "+window=8" "+limit_low=20" "+limit_high=30"] delay=10e-12)
.model fcount_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)

* SETTLED START
* With settle_force=1 the eight slab ends are held at tank_mean through the
* operating point and the first 10 ps, so the MIMs of the nfet gates and
* varactor channels start charged as in the settled oscillation.
vsettle settle_ctl 0 pwl(0 {settle_force} 10p {settle_force} 20p 0)
vtank_mean settle_level 0 {tank_mean}
.model settle_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
ssettle_a0 xtop.a0 settle_level settle_ctl 0 settle_switch
ssettle_b0 xtop.b0 settle_level settle_ctl 0 settle_switch
ssettle_a1 xtop.a1 settle_level settle_ctl 0 settle_switch
ssettle_b1 xtop.b1 settle_level settle_ctl 0 settle_switch
ssettle_a2 xtop.a2 settle_level settle_ctl 0 settle_switch
ssettle_b2 xtop.b2 settle_level settle_ctl 0 settle_switch
ssettle_a3 xtop.a3 settle_level settle_ctl 0 settle_switch
ssettle_b3 xtop.b3 settle_level settle_ctl 0 settle_switch

* PATTERN SEED
* A ends up and B ends down by seed_q each (0.8 pC, about 0.2 V on the 4 pF
* of a slab end). The impulse comes after the switches have opened, so none
* of it drains into them.
is_a0 0 xtop.a0 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)
is_a1 0 xtop.a1 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)
is_a2 0 xtop.a2 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)
is_a3 0 xtop.a3 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)
is_b0 xtop.b0 0 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)
is_b1 xtop.b1 0 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)
is_b2 xtop.b2 0 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)
is_b3 xtop.b3 0 pwl(0 0 20p 0 30p {seed_q/10p} 40p 0)

* DIVIDER KICK
* Both dividers are symmetric, so nothing in the netlist moves them off their
* balanced state. 20 fC into one master node of each at the start of the run
* does, and the start no longer rests on numerical noise.
ikick1 0 xtop.xdiv1.mp pwl(0 0 10p 0 20p 2m 30p 0)
ikick2 0 xtop.xdiv2.mp pwl(0 0 10p 0 20p 2m 30p 0)

.save v(clk_p) v(clk_n) v(div_clk) i(vdd) v(done) v(pass) v(gate) v(ref_clk) v(start)
.save v(count15) v(count14) v(count13) v(count12) v(count11) v(count10) v(count9) v(count8)
.save v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.save v(xtop.a0) v(xtop.xring.xcore0.gate_p) v(xtop.xring.vgn)
.save v(xtop.xring.xnetwork.xvar0.chan_p) v(xtop.xring.vch)

.control
set num_threads=1
set xtrtol=100
set wr_singlescale
set wr_vecnames

* TANK MEAN RUN
* Icarus runs only once in an ngspice process, and .if breaks on the kit's
* unused models, so the short run that finds the oscillating tank mean is a
* second ngspice on this deck (signoff writes it as run.sp in the run
* folder). The mean comes back in tank_mean.cmd.
if $?tank_run
  alterparam settle_force=0
  alterparam seed_q=0.8p
  reset
  tran 10p 30n 0 20p
  let mean_level = -1
  meas tran mean_level avg v(xtop.a0) from=15n to=30n
  if mean_level lt 0.2
    echo "system: no tank level from the short run"
    quit 1
  end
  if mean_level gt supply_level
    echo "system: tank level above the supply"
    quit 1
  end
  echo "*ng_script" > tank_mean.cmd
  echo "let tank_level = $&mean_level" >> tank_mean.cmd
  quit 0
end

let tank_level = -1
shell rm -f tank_mean.cmd
shell sh -c "ngspice -b -D tank_run run.sp >tank_run.log 2>&1"
source tank_mean.cmd
if tank_level lt 0.2
  echo "system: no tank mean from the short run"
  quit 1
end
echo "tank_mean_v = $&tank_level"

* MAIN RUN
* Nothing before 40 ns is kept. The counter leaves reset at 20 ns and its
* gate opens at 140 ns. The 5 ps step reads the carrier 0.04% under a 2.5 ps
* run. Its points lie closer than six digits of time, so the tables are
* written with more.
alterparam tank_mean = $&tank_level
alterparam settle_force=1
alterparam seed_q=0.8p
reset
set numdgt = 12
tran 10p 420n 40n 5p
let last = length(time) - 1

* CARRIER
let carrier = v(clk_p) - v(clk_n)
let first_rise = -1
let last_rise = -1
meas tran first_rise when carrier=0 rise=1 from=100n
meas tran last_rise when carrier=0 rise=601 from=100n
if first_rise lt 0
  echo "system: no carrier crossing after 100 ns"
  quit 1
end
if last_rise lt 0
  echo "system: fewer than 601 carrier crossings after 100 ns"
  quit 1
end
let f_carrier_mhz = 600 / (last_rise - first_rise) / 1e6
echo "f_carrier_mhz = $&f_carrier_mhz"

* COUNT
let done_ns = -1
meas tran done_ns when v(done)=$&half rise=1
if done_ns lt 0
  echo "system: done never rose"
  quit 1
end
if v(done)[last] lt half
  echo "system: done fell before the end of the run"
  quit 1
end
let done_ns = done_ns * 1e9

let count = 0
let weight = 1
let k = 0
while k lt 16
  let bit = v(count$&k)[last]
  if bit gt half
    let count = count + weight
  end
  let weight = weight * 2
  let k = k + 1
end
let pass_level = v(pass)[last] gt half

* GATED EDGES
* Rising div_clk edges found sample by sample, each taken with the counter's
* gate at the sample before it. A meas loop would end on a failed measure.
let above = v(div_clk) gt half
let rising = above[1,last] gt above[0,last-1]
let gated = rising * (v(gate)[0,last-1] gt half)
let rises = floor(mean(rising) * length(rising) + 0.5)
let edges = floor(mean(gated) * length(gated) + 0.5)
if rises lt 2
  echo "system: div_clk does not toggle"
  quit 1
end
let count_error = count - edges
echo "done_ns = $&done_ns"
echo "count = $&count"
echo "gated_edges = $&edges"
echo "count_error = $&count_error"
echo "pass_level = $&pass_level"

* SUPPLY CURRENT
* Thirty whole div_clk periods from 150 ns, so every divider state is
* weighted equally.
let period_start = -1
let period_stop = -1
meas tran period_start when v(div_clk)=$&half rise=1 from=150n
meas tran period_stop when v(div_clk)=$&half rise=31 from=150n
if period_start lt 0
  echo "system: no div_clk edge after 150 ns"
  quit 1
end
if period_stop lt 0
  echo "system: fewer than 31 div_clk edges after 150 ns"
  quit 1
end
let supply = 1
meas tran supply avg i(vdd) from=$&period_start to=$&period_stop
if supply ge 0
  echo "system: no supply current drawn"
  quit 1
end
let idd_ma = -1000 * supply
echo "idd_ma = $&idd_ma"

* COUPLED NODES
* Cycle means of one nfet gate and one varactor channel against their bias
* lines, over the same periods. The offsets stay small only from a settled start.
let gate_mean = -1
let line_mean = -1
meas tran gate_mean avg v(xtop.xring.xcore0.gate_p) from=$&period_start to=$&period_stop
meas tran line_mean avg v(xtop.xring.vgn) from=$&period_start to=$&period_stop
if gate_mean lt 0
  echo "system: no gate mean"
  quit 1
end
if line_mean lt 0
  echo "system: no gate line mean"
  quit 1
end
let gate_offset_mv = 1000 * (gate_mean - line_mean)
echo "gate_offset_mv = $&gate_offset_mv"
let channel_mean = -1
let channel_line_mean = -1
meas tran channel_mean avg v(xtop.xring.xnetwork.xvar0.chan_p) from=$&period_start to=$&period_stop
meas tran channel_line_mean avg v(xtop.xring.vch) from=$&period_start to=$&period_stop
if channel_mean lt 0
  echo "system: no channel mean"
  quit 1
end
if channel_line_mean lt 0
  echo "system: no channel line mean"
  quit 1
end
let channel_offset_mv = 1000 * (channel_mean - channel_line_mean)
echo "channel_offset_mv = $&channel_offset_mv"

* WAVEFORMS
* window.dat feeds the second window count, by ref_clk edges, in scripts/window.py.
wrdata system.dat v(clk_p,clk_n) v(div_clk)
wrdata window.dat v(ref_clk) v(start) v(div_clk)
quit 0
.endc
.end
