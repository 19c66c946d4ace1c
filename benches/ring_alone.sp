* belcross bare ring at the nominal setting, from its settled start

.include "$ROOT/spice/ring.sp"
.include "$ROOT/spice/ring_bias.sp"
.include "$ROOT/spice/mode_damper.sp"
.include "$ROOT/spice/corner_star.sp"
.include "$ROOT/spice/tank.sp"

* SUPPLY AND PINS
vsup vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_drive 0 {vdd}
ren en_drive en 100
vvtune vtune_drive 0 0.9
rvtune vtune_drive vtune 1k
vband1 band1 0 0
vband0 band0 0 {vdd}

xring vdd 0 iref en vtune band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct vbn ring
* The buffer biases the pick-up loop in the macro. Here a resistor gives it
* its dc path, without which the operating point is singular.
rloop loop_ct 0 100k

.include "$ROOT/benches/settled_start.inc"
ikick0 b0 a0 pulse(0 4m 30p 50p 50p 0.2n 1)
ikick1 b1 a1 pulse(0 4m 30p 50p 50p 0.2n 1)
ikick2 b2 a2 pulse(0 4m 30p 50p 50p 0.2n 1)
ikick3 b3 a3 pulse(0 4m 30p 50p 50p 0.2n 1)

.save v(a0) v(b3)

.control
set num_threads=1

* TANK MEAN
* A 30 ns run from the enabled quiet level plus 0.2 V gives the mean that the
* measured run starts from.
op
let mean_guess = v(a0) + 0.20
alterparam settle_force = 1
alterparam tank_mean = $&mean_guess
reset
tran 5p 30n 0 5p
let tank_level = 0
meas tran tank_level avg v(a0) from=20n to=30n > /dev/null
if tank_level < 0.2
  echo "error: no tank level"
  quit 1
end
alterparam tank_mean = $&tank_level
destroy all
reset
tran 5p 40n 0 5p

* TEN CYCLES
let port = v(a0) - v(b3)
let t_first = -1
let t_last = -1
meas tran t_first when port=0 rise=1 from=33n > /dev/null
meas tran t_last when port=0 rise=11 from=33n > /dev/null
if t_first <= 0
  echo "error: no oscillation"
  quit 1
end
if t_last <= t_first
  echo "error: fewer than ten cycles"
  quit 1
end
let f_mhz = 10 / (t_last - t_first) / 1e6
let high = -10
let low = 10
meas tran high max port from=$&t_first to=$&t_last > /dev/null
meas tran low min port from=$&t_first to=$&t_last > /dev/null
if high <= low
  echo "error: no swing"
  quit 1
end
let swing_vpp = high - low
echo "f_mhz = $&f_mhz"
echo "swing_vpp = $&swing_vpp"
quit 0
.endc

.end
