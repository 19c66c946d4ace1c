* belcross one core at its operating point, tail headroom

.param tank_mean=1.1

* SUPPLY AND PINS
vsup vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_drive 0 {vdd}
ren en_drive en 100
vvtune vtune_drive 0 0.9
rvtune vtune_drive vtune 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband0 band0_drive 0 {vdd}
rband0 band0_drive band0 1k

* BIAS
xbias iref en vbn vtail vgn vch pulse_b en_b vdd 0 ring_bias
xmirror iref vtail en_b 0 tail_mirror
cvbn vbn 0 8p ; the other blocks' mirror gates

* ONE CORNER OF THE RING
xcore p n tail vtail vgn pulse_b vdd 0 core_pair
xvar p n vtune vch pulse_b vdd 0 varactor_pair
xbank p n band1 band0 vdd 0 band_bank
xdet p n vdd 0 detector_dummy

* LUMPED TANK
* One slab as the core sees it in the desired mode: 1.92 nH with Q = 15 at
* 2.5 GHz, and the slab ends' capacitance to substrate.
lhalf_p p xp 0.96n
rhalf_p xp mid 1.005
lhalf_n mid xn 0.96n
rhalf_n xn n 1.005
cend_p p 0 60f
cend_n n 0 60f

* START STATE
* As in the tuning bench: the tank held at its oscillating mean in the
* initial operating point and a differential kick.
.ic v(p)={tank_mean} v(n)={tank_mean} v(mid)={tank_mean}
ikick n p pulse(0 4m 0.1n 50p 50p 0.2n 1)

* TAIL UNIT PROBE
* A drawn core's devices are renumbered by extraction, so Vds,sat is read
* from one tail unit beside the core, held at the tail's terminal voltages.
egate_copy gate_copy 0 vtail 0 1
edrain_copy drain_copy 0 tail 0 1
xunit drain_copy gate_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(p) v(n) v(tail) @m.xunit.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
op
let mean_start = v(p) + 0.20
alterparam tank_mean = $&mean_start
reset
tran 5p 30n 0 5p

* Margin is taken point by point over the last ten cycles, so the worst
* instant of Vds against the Vds,sat of that instant is read.
let port = v(p) - v(n)
let t_first = -1
let t_last = -1
meas tran t_first when port=0 rise=1 from=24n > /dev/null
meas tran t_last when port=0 rise=11 from=24n > /dev/null
if t_first <= 0
  echo "error: the core does not oscillate"
  quit 1
end
if t_last <= t_first
  echo "error: fewer than ten cycles"
  quit 1
end
let margin = v(tail) - @m.xunit.msky130_fd_pr__nfet_01v8[vdsat]
let margin_min = 10
meas tran margin_min min margin from=$&t_first to=$&t_last > /dev/null
if margin_min >= 10
  echo "error: no margin read"
  quit 1
end
let tail_margin_mv = margin_min * 1000
echo "tail_margin_mv = $&tail_margin_mv"
quit 0
.endc

.end
