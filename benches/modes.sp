* belcross mode table of the ring at its quiet operating point

* SUPPLY AND PINS
vsup vdd 0 {vdd}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_drive 0 {vdd}
ren en_drive en 100
vvtune vtune_drive 0 0.2
rvtune vtune_drive vtune 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 1k

* RING
* The ring's blocks at the ring's level, with a zero-volt sense source in each
* core port, so the current that the cores return in each pattern is read
* apart from the rest of the ring's. The tank and everything else on the slab
* ends is the ring's own ring_network.
.include "$ROOT/spice/ring.sp"
xbias iref en vbn vtail vgn vch pulse_b en_b vdd 0 ring_bias
xmirror iref vtail en_b 0 tail_mirror
vsense_a0 a0 core_a0 0
vsense_b3 b3 core_b3 0
xcore0 core_a0 core_b3 tail0 vtail vgn pulse_b vdd 0 core_pair
vsense_a1 a1 core_a1 0
vsense_b0 b0 core_b0 0
xcore1 core_a1 core_b0 tail1 vtail vgn pulse_b vdd 0 core_pair
vsense_a2 a2 core_a2 0
vsense_b1 b1 core_b1 0
xcore2 core_a2 core_b1 tail2 vtail vgn pulse_b vdd 0 core_pair
vsense_a3 a3 core_a3 0
vsense_b2 b2 core_b2 0
xcore3 core_a3 core_b2 tail3 vtail vgn pulse_b vdd 0 core_pair
xnetwork vdd 0 vtune vch pulse_b band1 band0 a0 b0 a1 b1 a2 b2 a3 b3 loop_p loop_n loop_ct ring_network

vtest test_en 0 0
.include "$ROOT/benches/ring_loads.inc"

* PATTERN DRIVE
* Unit currents into the eight slab ends. Their phases are set per pattern.
idrive_a0 0 a0 dc 0 ac 1 0
idrive_b0 0 b0 dc 0 ac 1 0
idrive_a1 0 a1 dc 0 ac 1 0
idrive_b1 0 b1 dc 0 ac 1 0
idrive_a2 0 a2 dc 0 ac 1 0
idrive_b2 0 b2 dc 0 ac 1 0
idrive_a3 0 a3 dc 0 ac 1 0
idrive_b3 0 b3 dc 0 ac 1 0

.save v(vdd) v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) i(vsense_a0) i(vsense_b0) i(vsense_a1) i(vsense_b1) i(vsense_a2) i(vsense_b2) i(vsense_a3) i(vsense_b3)

.control
set num_threads=1
op
let vdd_level = v(vdd)
set vdd_text = "$&vdd_level"
set margin_low = 100
set ad_low = 100
echo "mode table: f in MHz, a is the cores' negative conductance over the passive ring's, in the mode's pattern"

foreach band1_bit 0 1
  foreach band0_bit 0 1
    foreach vtune_value 0.2 1.6
      let band1_level = $band1_bit * $vdd_text
      let band0_level = $band0_bit * $vdd_text
      alter vband1 dc = $&band1_level
      alter vband0 dc = $&band0_level
      alter vvtune dc = $vtune_value

      * PATTERNS
      * Phase of slab k's A end is step*k and of its B end step*k + offset.
      foreach pattern 1 2 3 4
        if $pattern = 1
          set pattern_name = desired
          let step = 0
          let offset = 180
          set low_hz = 1.8e9
          set high_hz = 4.4e9
        end
        if $pattern = 2
          set pattern_name = quadrature
          let step = 90
          let offset = 180
          set low_hz = 1.8e9
          set high_hz = 4.4e9
        end
        if $pattern = 3
          set pattern_name = alternate
          let step = 180
          let offset = 0
          set low_hz = 0.8e9
          set high_hz = 2.3e9
        end
        if $pattern = 4
          set pattern_name = cross
          let step = 90
          let offset = 0
          set low_hz = 0.8e9
          set high_hz = 2.3e9
        end
        set step_text = "$&step"
        set offset_text = "$&offset"
        foreach k 0 1 2 3
          let phase_a = $step_text * $k
          let phase_b = $step_text * $k + $offset_text
          alter idrive_a$k acphase = $&phase_a
          alter idrive_b$k acphase = $&phase_b
        end
        ac lin 1851 0.8g 4.5g

        * PATTERN ADMITTANCE
        * Currents and voltages are projected on the pattern. The resonance is
        * where the whole ring's susceptance rises through zero, and the
        * passive conductance is the whole ring's less the cores'.
        let volts = 0
        let core = 0
        foreach k 0 1 2 3
          let angle_a = ($step_text * $k) * pi / 180
          let angle_b = ($step_text * $k + $offset_text) * pi / 180
          let weight_a = cos(angle_a) - j(sin(angle_a))
          let weight_b = cos(angle_b) - j(sin(angle_b))
          let volts = volts + weight_a * v(a$k) + weight_b * v(b$k)
          let core = core + weight_a * i(vsense_a$k) + weight_b * i(vsense_b$k)
        end
        let susceptance = imag(8 / volts)
        let total_g = real(8 / volts)
        let core_g = real(core / volts)
        let f_mode = -1
        meas ac f_mode when susceptance=0 rise=1 from=$low_hz to=$high_hz > /dev/null
        if f_mode <= 0
          echo "error: no $pattern_name resonance at code $band1_bit$band0_bit vtune $vtune_value"
          quit 1
        end
        let g_total = 0
        let g_core = 0
        meas ac g_total find total_g at=$&f_mode > /dev/null
        meas ac g_core find core_g at=$&f_mode > /dev/null
        let g_passive = g_total - g_core
        if g_passive <= 0
          echo "error: no passive loss in the $pattern_name pattern at code $band1_bit$band0_bit vtune $vtune_value"
          quit 1
        end
        let gain = -g_core / g_passive
        let f_mhz = f_mode / 1e6
        let need_ms = g_passive * 1e3
        echo "mode $pattern_name code $band1_bit$band0_bit vtune $vtune_value f_mhz $&f_mhz need_ms $&need_ms a $&gain"

        * MODE RULE
        if $pattern = 1
          set ad_text = "$&gain"
          let ad_low_value = $ad_low
          if gain < ad_low_value
            set ad_low = "$&gain"
          end
        else
          let a_d = $ad_text
          let first = 1 - gain
          let limit = 1.6 * a_d / (a_d + 1)
          if 0.35 * a_d < limit
            let limit = 0.35 * a_d
          end
          let second = limit - gain
          let margin = first
          if second > first
            let margin = second
          end
          let margin_low_value = $margin_low
          if margin < margin_low_value
            set margin_low = "$&margin"
          end
        end
        destroy all
      end
    end
  end
end

echo "mode_margin = $margin_low"
echo "ad_min = $ad_low"
quit 0
.endc

.end
