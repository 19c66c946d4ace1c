* belcross tuning curves at every band code, and the ring supply current

.param band1_level=0 band0_level=0 vtune_level=0.2 tank_mean=1.1

* SUPPLY AND PINS
* ring_idd_ma is read in the ring's own supply branch, so it excludes the
* buffer, the detector inputs and the 200 uA reference.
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

* START STATE
* The tank is held at its oscillating mean in the operating point, so the
* MIM-coupled gates and channels start at their settled charge. The desired
* pattern is then started by a 0.2 ns kick from every B end into its A end.
.ic v(a0)={tank_mean} v(b0)={tank_mean} v(a1)={tank_mean} v(b1)={tank_mean}
.ic v(a2)={tank_mean} v(b2)={tank_mean} v(a3)={tank_mean} v(b3)={tank_mean}
.ic v(xring.xnetwork.m0)={tank_mean} v(xring.xnetwork.m1)={tank_mean} v(xring.xnetwork.m2)={tank_mean} v(xring.xnetwork.m3)={tank_mean}
ikick0 b0 a0 pulse(0 4m 0.1n 50p 50p 0.2n 1)
ikick1 b1 a1 pulse(0 4m 0.1n 50p 50p 0.2n 1)
ikick2 b2 a2 pulse(0 4m 0.1n 50p 50p 0.2n 1)
ikick3 b3 a3 pulse(0 4m 0.1n 50p 50p 0.2n 1)

.save v(a0) v(b3) i(vring_supply)

.control
set num_threads=1

* TANK MEAN
* The oscillating mean sits 0.20 V above the enabled quiet level (settled enable runs at tt).
op
let mean_start = v(a0) + 0.20
alterparam tank_mean = $&mean_start

* CURVES
* Ten cycles are read from 22 ns, when the carrier is within about 0.1% of
* its settled value (tt, code 01). At 2.0 GHz they end before 28 ns.
set kvco_max = 0
foreach band1_bit 0 1
  foreach band0_bit 0 1
    set vtune_previous = -1
    foreach vtune_value 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
      alterparam band1_level = $band1_bit
      alterparam band0_level = $band0_bit
      alterparam vtune_level = $vtune_value
      reset
      tran 5p 30n 0 5p
      let port = v(a0) - v(b3)
      let t_first = -1
      let t_last = -1
      meas tran t_first when port=0 rise=1 from=22n > /dev/null
      meas tran t_last when port=0 rise=11 from=22n > /dev/null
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
      echo "point: code $band1_bit$band0_bit vtune $vtune_value f_mhz $&f_mhz swing_vpp $&swing_vpp"

      if $vtune_previous >= 0
        let slope = abs(f_mhz - $f_previous) / ($vtune_value - $vtune_previous)
        if slope > $kvco_max
          set kvco_max = $&slope
        end
      end
      set f_previous = $&f_mhz
      set vtune_previous = $vtune_value
      destroy all
    end
  end
end
if $kvco_max <= 0
  echo "error: the tuning curves have no slope"
  quit 1
end
echo "kvco_max_mhz_per_v = $kvco_max"

* RING SUPPLY CURRENT
* Nominal setting, averaged over the same ten whole cycles.
alterparam band1_level = 0
alterparam band0_level = 1
alterparam vtune_level = 0.9
reset
tran 5p 30n 0 5p
let port = v(a0) - v(b3)
let t_first = -1
let t_last = -1
meas tran t_first when port=0 rise=1 from=22n > /dev/null
meas tran t_last when port=0 rise=11 from=22n > /dev/null
if t_first <= 0
  echo "error: no oscillation at code 01 vtune 0.9"
  quit 1
end
if t_last <= t_first
  echo "error: fewer than ten cycles at code 01 vtune 0.9"
  quit 1
end
let ring_current = 0
meas tran ring_current avg vring_supply#branch from=$&t_first to=$&t_last > /dev/null
let ring_idd_ma = 1000 * ring_current
if ring_idd_ma <= 0
  echo "error: no ring supply current at code 01 vtune 0.9"
  quit 1
end
echo "ring_idd_ma = $&ring_idd_ma"
quit 0
.endc

.end
