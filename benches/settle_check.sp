* belcross settled-start check: one long enable run at the tuning bench's slow point

.param band1_level=0 band0_level=0 vtune_level=1.6

* SUPPLY AND PINS
vsup vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_drive en 100
vvtune vtune_drive 0 {vtune_level}
rvtune vtune_drive vtune 1k
vband1 band1_drive 0 {band1_level*vdd}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {band0_level*vdd}
rband0 band0_drive band0 1k
vtest test_en 0 0

.include "$ROOT/benches/loaded_ring.inc"

* One 10 fC kick on a0 breaks the symmetry of the quiet ring.
ikick 0 a0 pulse(0 1m 6n 10p 10p 10p 1)

.save v(a0) v(b3)

.control
set num_threads=1

* The varactor channels relax through their bias resistors for microseconds
* after the start-up pulse, so the run lasts five of their time constants.
tran 10p 6.05u 5.99u 20p
let port = v(a0) - v(b3)
let t_first = -1
let t_last = -1
meas tran t_first when port=0 rise=1 from=6u > /dev/null
meas tran t_last when port=0 rise=11 from=6u > /dev/null
if t_first <= 0
  echo "error: no oscillation at the end of the run"
  quit 1
end
if t_last <= t_first
  echo "error: fewer than ten cycles at the end of the run"
  quit 1
end
let f_mhz = 10 / (t_last - t_first) / 1e6
echo "f_end_mhz = $&f_mhz"
quit 0
.endc

.end
