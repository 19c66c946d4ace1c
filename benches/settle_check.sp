* belcross settled-start check: the tuning bench's start against one long enable run

.param band1_level=0 band0_level=0 vtune_level=1.6 en_level=1

* SUPPLY AND PINS
vsup vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_drive 0 pulse({en_level*vdd} {vdd} 5n 100p 100p 1 2)
ren en_drive en 100
vvtune vtune_drive 0 {vtune_level}
rvtune vtune_drive vtune 1k
vband1 band1_drive 0 {band1_level*vdd}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {band0_level*vdd}
rband0 band0_drive band0 1k
vtest test_en 0 0

.include "$ROOT/benches/loaded_ring.inc"
.include "$ROOT/benches/settled_start.inc"

* The settled start takes the tuning bench's kick. The enable run breaks the
* quiet ring's symmetry with 10 fC on a0 instead.
.param kick_level=4m enable_kick=0
ikick0 b0 a0 pulse(0 {kick_level} 30p 50p 50p 0.2n 1)
ikick1 b1 a1 pulse(0 {kick_level} 30p 50p 50p 0.2n 1)
ikick2 b2 a2 pulse(0 {kick_level} 30p 50p 50p 0.2n 1)
ikick3 b3 a3 pulse(0 {kick_level} 30p 50p 50p 0.2n 1)
ienable_kick 0 a0 pulse(0 {enable_kick} 6n 10p 10p 10p 1)

.save v(a0) v(b3)

.control
set num_threads=1

* SETTLED START
* As in the tuning bench, but both runs here take the same 20 ps step, since
* the step alone moves the carrier by about 0.8%.
op
let mean_guess = v(a0) + 0.20
set mean_text = "$&mean_guess"
destroy all
alterparam settle_force = 1
alterparam tank_mean = $mean_text
reset
tran 5p 30n 0 20p
let tank_level = 0
meas tran tank_level avg v(a0) from=20n to=30n > /dev/null
if tank_level < 0.2
  echo "error: no tank level in the settled start"
  quit 1
end
alterparam tank_mean = $&tank_level
destroy all
reset
tran 5p 40n 0 20p
let port = v(a0) - v(b3)
let t_first = -1
let t_last = -1
meas tran t_first when port=0 rise=1 from=33n > /dev/null
meas tran t_last when port=0 rise=11 from=33n > /dev/null
if t_last <= t_first
  echo "error: fewer than ten cycles in the settled start"
  quit 1
end
let f_settled = 10 / (t_last - t_first) / 1e6
set settled_text = "$&f_settled"
echo "f_settled_mhz = $&f_settled"
destroy all

* ENABLE RUN
* The varactor channels relax through 246 kohm and about 12 pF after the
* start-up pulse, so the run lasts five of their time constants.
alterparam settle_force = 0
alterparam en_level = 0
alterparam kick_level = 0
alterparam enable_kick = 1m
reset
tran 10p 15.05u 14.99u 20p
let port = v(a0) - v(b3)
let t_first = -1
let t_last = -1
meas tran t_first when port=0 rise=1 from=15u > /dev/null
meas tran t_last when port=0 rise=11 from=15u > /dev/null
if t_first <= 0
  echo "error: no oscillation at the end of the enable run"
  quit 1
end
if t_last <= t_first
  echo "error: fewer than ten cycles at the end of the enable run"
  quit 1
end
let f_end = 10 / (t_last - t_first) / 1e6
echo "f_end_mhz = $&f_end"
let difference_pct = 100 * ($settled_text - f_end) / f_end
echo "settle_difference_pct = $&difference_pct"
quit 0
.endc

.end
