* startup: enable step, seeded parasitic starts and the settled reference

* KLU breaks .noise, so the kick sizing runs on the sparse solver.
.options sparse
.param code1=1 code0=1 vtune_v=0.2 en_delay=5n en_level=0
.param seed_c=0 seed_a0=0 seed_b0=0 seed_a1=0 seed_b1=0 seed_a2=0 seed_b2=0 seed_a3=0 seed_b3=0
.param kick_sigma=0

* MC_MM_SWITCH is set by the run: 1 on a mismatch sample.
vmismatch mismatch_flag 0 {MC_MM_SWITCH}
rmismatch mismatch_flag 0 1meg

* seeded_runs=0 (a row's at = {seeded_runs = 0}) leaves the three seeded runs
* out, where a row reads only the enable run against the settled reference.
.param seeded_runs=1
vseeded seeded_flag 0 {seeded_runs}
rseeded seeded_flag 0 1meg

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg

* CONTROLS
* en steps at en_delay with a 100 ps edge through 100 ohm; en_level=1 holds it high from the start.
ven en_src 0 pulse({en_level*vdd} {vdd} {en_delay} 100p 100p 1 2)
ren en_src en 100
vtune vtune_src 0 {vtune_v}
rtune vtune_src vtune 1k
vband1 band1 0 {code1*vdd}
vband0 band0 0 {code0*vdd}
vtest test_en 0 0

.include "$ROOT/benches/settled_start.inc"

.include "$ROOT/benches/loaded_ring.inc"

* NOISE KICK
* Seeded gaussian current into every tank node, scaled from the quiet ring's .noise.
* Its 40 ps samples keep it white to 12.5 GHz, five times the carrier and past
* every parasitic mode; with 20 ps samples the nominal run took 38% longer.
ik_a0 0 a0 dc 0 ac 1 trrandom(2 40p 0 {kick_sigma} 0)
ik_b0 0 b0 dc 0 trrandom(2 40p 0 {kick_sigma} 0)
ik_a1 0 a1 dc 0 trrandom(2 40p 0 {kick_sigma} 0)
ik_b1 0 b1 dc 0 trrandom(2 40p 0 {kick_sigma} 0)
ik_a2 0 a2 dc 0 trrandom(2 40p 0 {kick_sigma} 0)
ik_b2 0 b2 dc 0 trrandom(2 40p 0 {kick_sigma} 0)
ik_a3 0 a3 dc 0 trrandom(2 40p 0 {kick_sigma} 0)
ik_b3 0 b3 dc 0 trrandom(2 40p 0 {kick_sigma} 0)

* PATTERN SEED
* A .ic across the slabs would also set inductor currents, since the slabs are dc shorts,
* so the seed is a 20 ps charge impulse, after the settled-start switches open, that leaves seed_c coulomb times the pattern on each end.
is_a0 0 a0 pwl(0 0 30p 0 40p {seed_c*seed_a0/10p} 50p 0)
is_b0 0 b0 pwl(0 0 30p 0 40p {seed_c*seed_b0/10p} 50p 0)
is_a1 0 a1 pwl(0 0 30p 0 40p {seed_c*seed_a1/10p} 50p 0)
is_b1 0 b1 pwl(0 0 30p 0 40p {seed_c*seed_b1/10p} 50p 0)
is_a2 0 a2 pwl(0 0 30p 0 40p {seed_c*seed_a2/10p} 50p 0)
is_b2 0 b2 pwl(0 0 30p 0 40p {seed_c*seed_b2/10p} 50p 0)
is_a3 0 a3 pwl(0 0 30p 0 40p {seed_c*seed_a3/10p} 50p 0)
is_b3 0 b3 pwl(0 0 30p 0 40p {seed_c*seed_b3/10p} 50p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* MISMATCH SAMPLE
* settle_error is judged on the nominal run only, so a mismatch sample skips
* the settled reference runs.
op
let mismatch_run = v(mismatch_flag)
set mismatch_text = "$&mismatch_run"
let seeded_run = v(seeded_flag)
set seeded_text = "$&seeded_run"
destroy all

* KICK SIZE
* Equivalent current noise of the quiet ring at one slab end, near the carrier.
alterparam en_level=0
alterparam en_delay=1
reset
noise v(a0) ik_a0 lin 1 2.5e9 2.5e9
let density = inoise_spectrum
if density <= 0
  echo "error: no noise density at the slab end"
  quit 1
end
let sigma = density * sqrt(1.25e10)
let sigma_ua = sigma * 1e6
echo "kick_sigma_ua = $&sigma_ua"
alterparam kick_sigma = $&sigma
destroy all
save v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)

* ENABLE RUN
* Code 11 at its low end, the slowest start; en steps at 5 ns. The nominal
* run reaches 170 ns for the settling check at 150 ns, and reads its carrier
* with a 5 ps step, the converged step at tt. A mismatch sample reads no
* carrier and stops at 120 ns, which still reads a start of up to 116 ns (a
* later one fails the row).
set enable_stop = 170n
set level_from = 130n
set enable_step = 5p
if $mismatch_text > 0.5
  set enable_stop = 120n
  set level_from = 80n
  set enable_step = 20p
end
alterparam en_level=0
alterparam en_delay=5n
alterparam code1=1
alterparam code0=1
alterparam vtune_v=0.2
reset
tran 5p $enable_stop 0 $enable_step
meas tran tank_level avg v(a0) from=$level_from to=$enable_stop
if tank_level < 0.2
  echo "error: no tank level at the end of the enable run"
  quit 1
end
alterparam tank_mean=$&tank_level
linearize
wrdata enable.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)
destroy all

if $mismatch_text > 0.5
  echo "mismatch sample: settled reference not run"
else
  * SETTLED REFERENCE RUN
  * Code 11 at its low end as in the enable run, from the settled state, started in the desired pattern.
  alterparam code1=1
  alterparam code0=1
  alterparam vtune_v=0.2
  alterparam en_level=1
  alterparam seed_c=1p
  alterparam seed_a0=0.2
  alterparam seed_a1=0.2
  alterparam seed_a2=0.2
  alterparam seed_a3=0.2
  alterparam seed_b0=-0.2
  alterparam seed_b1=-0.2
  alterparam seed_b2=-0.2
  alterparam seed_b3=-0.2
  alterparam settle_force=1
  reset
  tran 5p 40n 0 5p

  * The enable run's tank level carries its own slow bias error, so the settled run is
  * repeated once from its own level.
  meas tran settled_level avg v(a0) from=20n to=40n
  if settled_level < 0.2
    echo "error: no tank level in the settled run"
    quit 1
  end
  alterparam tank_mean=$&settled_level
  destroy all
  reset
  tran 5p 40n 0 5p
  linearize
  wrdata settled.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)
  destroy all
end

if $seeded_text < 0.5
  echo "seeded runs not run: the settling figure only"
  quit 0
end

* SEEDED RUNS
* The biased ring (en high in the operating point) from 10 mV in a parasitic pattern.
* Each run is 80 ns, which reads a start of up to 76 ns; the seeded starts take
* 3 to 11 ns, and one slower than 76 ns fails the row.
* seed_c is 10 mV on the slab end's capacitance, taken from the frequency plan
* (6.2 pF a node at code 11 low end, 3.1 pF at code 00 high end).
alterparam en_level=1
alterparam settle_force=0
alterparam seed_c=62f
alterparam seed_a0=1
alterparam seed_b0=-1
alterparam seed_a1=0
alterparam seed_b1=0
alterparam seed_a2=-1
alterparam seed_b2=1
alterparam seed_a3=0
alterparam seed_b3=0
reset
tran 5p 80n 0 20p
linearize
wrdata quadrature_low.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)
destroy all

alterparam code1=0
alterparam code0=0
alterparam vtune_v=1.6
alterparam seed_c=31f
reset
tran 5p 80n 0 20p
linearize
wrdata quadrature_high.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)
destroy all

alterparam seed_a0=1
alterparam seed_b0=1
alterparam seed_a1=-1
alterparam seed_b1=-1
alterparam seed_a2=1
alterparam seed_b2=1
alterparam seed_a3=-1
alterparam seed_b3=-1
reset
tran 5p 80n 0 20p
linearize
wrdata alternate_high.dat v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xring.xnetwork.m0) v(xring.xnetwork.m1) v(xring.xnetwork.m2) v(xring.xnetwork.m3)
destroy all

.endc
.end
