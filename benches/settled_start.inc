* SETTLED START
* With settle_force=1 the eight slab ends are held at tank_mean for the first 10 ps.
* The coupled nodes (nfet gates, varactor channels) then start with their MIMs charged
* as in the settled oscillation, so they sit at their bias lines once the swing has
* grown, instead of relaxing for microseconds from the quiet ring's level.
.param settle_force=0 tank_mean=1.0
vsettle settle_ctl 0 pwl(0 {settle_force} 10p {settle_force} 20p 0)
vtank_mean tank_level 0 {tank_mean}
.model settle_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
ssettle_a0 a0 tank_level settle_ctl 0 settle_switch
ssettle_b0 b0 tank_level settle_ctl 0 settle_switch
ssettle_a1 a1 tank_level settle_ctl 0 settle_switch
ssettle_b1 b1 tank_level settle_ctl 0 settle_switch
ssettle_a2 a2 tank_level settle_ctl 0 settle_switch
ssettle_b2 b2 tank_level settle_ctl 0 settle_switch
ssettle_a3 a3 tank_level settle_ctl 0 settle_switch
ssettle_b3 b3 tank_level settle_ctl 0 settle_switch
