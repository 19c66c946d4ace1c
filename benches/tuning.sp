* belcross ring tuning at each band code and both ends of vtune

.param band1_level=0 band0_level=0 vtune_level=0.2 tank_mean=1.1

* SUPPLY AND PINS
vsup vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_drive 0 {vdd}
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

* START
* The settled-start switches hold the tank at its oscillating mean for the
* first 10 ps, so the MIM-coupled gates and channels start with their settled
* charge. A 0.2 ns kick of 4 mA from every B end into its slab's A end then
* starts the desired pattern at about 0.2 V an end.
ikick0 b0 a0 pulse(0 4m 30p 50p 50p 0.2n 1)
ikick1 b1 a1 pulse(0 4m 30p 50p 50p 0.2n 1)
ikick2 b2 a2 pulse(0 4m 30p 50p 50p 0.2n 1)
ikick3 b3 a3 pulse(0 4m 30p 50p 50p 0.2n 1)

.save v(a0) v(b3)

.control
set num_threads=1

* TANK MEAN
* Each point first runs 30 ns from the enabled quiet level plus 0.2 V, and its
* measured run starts from the mean that this short run settles at.
op
let quiet_level = v(a0)
set quiet_text = "$&quiet_level"
destroy all

foreach band1_bit 0 1
  foreach band0_bit 0 1
    foreach vtune_value 0.2 1.6
      alterparam band1_level = $band1_bit
      alterparam band0_level = $band0_bit
      alterparam vtune_level = $vtune_value
      let mean_guess = $quiet_text + 0.20
      alterparam settle_force = 1
      alterparam tank_mean = $&mean_guess
      reset
      tran 5p 30n 0 5p
      let tank_level = 0
      meas tran tank_level avg v(a0) from=20n to=30n > /dev/null
      if tank_level < 0.2
        echo "error: no tank level at code $band1_bit$band0_bit vtune $vtune_value"
        quit 1
      end
      alterparam tank_mean = $&tank_level
      destroy all
      reset
      tran 5p 40n 0 5p
      let port = v(a0) - v(b3)
      let t_first = -1
      let t_last = -1
      meas tran t_first when port=0 rise=1 from=33n > /dev/null
      meas tran t_last when port=0 rise=11 from=33n > /dev/null
      if t_first <= 0
        echo "error: no oscillation at code $band1_bit$band0_bit vtune $vtune_value"
        quit 1
      end
      if t_last <= t_first
        echo "error: fewer than ten cycles at code $band1_bit$band0_bit vtune $vtune_value"
        quit 1
      end
      let f_mhz = 10 / (t_last - t_first) / 1e6
      let high = -10
      let low = 10
      meas tran high max port from=$&t_first to=$&t_last > /dev/null
      meas tran low min port from=$&t_first to=$&t_last > /dev/null
      if high <= low
        echo "error: no swing at code $band1_bit$band0_bit vtune $vtune_value"
        quit 1
      end
      let swing_vpp = high - low
      echo "f_mhz = $&f_mhz"
      echo "swing_vpp = $&swing_vpp"
      echo "point: code $band1_bit$band0_bit vtune $vtune_value f_mhz $&f_mhz swing_vpp $&swing_vpp"
      destroy all
    end
  end
end
quit 0
.endc

.end
