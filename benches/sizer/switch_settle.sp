* ---------------------------------------------------------------------------
* switch_settle.sp   settling of the array switches over a width grid
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner and the generated array
* ahead of this file. The array is every unit of both sides, Cp and the
* padding on each top plate, and each bottom plate's share to ground.
* Ideal switches of the model 'hold' keep the plates where the bench
* starts them. The constant bench selects one of three benches.
*
*   1 rail      one group at a time moves from VCM to VREF on side p and
*               to VSS on side n, top plates floating, the other groups
*               held at VCM by ideal sources
*   2 first     the bottom-sampled units move from the input at full
*               scale (VREF on p, VSS on n) to VCM, top plates floating
*   3 restore   every group but T returns from VREF (p) or VSS (n) to
*               VCM, top plates held at VCM by an ideal source
*   4 hold      one group at a time moves from VCM to VREF on side p and
*               to VSS on side n through an ideal switch, top plates
*               floating, the groups above it held by ideal sources and
*               those below it resting on their VCM switches, whose widths
*               scale with their units from the swept width of 32 units
*
* The top plates open at t_open. At t_edge the holds of the moving plates
* release and the driver inputs switch. Every width of the grid is run.
* Each waveform prints its settling time from t_edge, where its error last
* enters its band, and a flag that is 1 when the error stayed within a
* quarter of the band over the last fifth of the window. The rail and
* first benches settle to the value at the end of the window, so only a
* flagged waveform has a known final value. The sizer gives the bands as
* band_lsb (a fraction of an LSB) and restore_band (in volts).
* ---------------------------------------------------------------------------

.param t_open = 1n
.param t_edge = 2n
.param t_slew = 50p
.csparam edge_time = {t_edge}
.csparam supply = {vdd}

VDD      vdd        0  {vdd}
VREF     vref       0  {vdd}
VCM      vcm        0  {vdd/2}
VRISE    rise       0  pwl(0 0 {t_edge} 0 {t_edge + t_slew} {vdd})
VFALL    fall       0  pwl(0 {vdd} {t_edge} {vdd} {t_edge + t_slew} 0)
VTOP     top_hold   0  pwl(0 1 {t_open} 1 {t_open + t_slew} {top_held})
VRELEASE release    0  pwl(0 1 {t_edge} 1 {t_edge + t_slew} 0)
VUNIT    unit_probe 0  dc 0 ac 1

.model hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.control
set noaskquit
set num_threads=1
set noinit
set t_step = "$&t_step"
set t_stop = "$&t_stop"

* ---------------------------------------------------------------------------
* Capacitances at the corner
* ---------------------------------------------------------------------------

ac lin 1 1meg 1meg
let unit_cap = abs(imag(i(vunit))) / (2 * pi * 1e6)
print unit_cap
set unit_cap = "$&unit_cap"
if pad_present = 1
  let pad_cap = abs(imag(i(vpad_probe))) / (2 * pi * 1e6)
  print pad_cap
end
destroy all
alterparam unit_cap = $unit_cap

* ---------------------------------------------------------------------------
* Cases and waveforms
* ---------------------------------------------------------------------------

if bench = 1
  set name = rail
  set cases = ( a b c c4 c3 c2 c1 c0 )
  set probes = ( ref vss ref_gate vss_gate )
end
if bench = 2
  set name = first
  set cases = ( sampled )
  set probes = ( diff )
end
if bench = 3
  set name = restore
  set cases = ( all )
  set probes = ( a_p a_n b_p b_n c_p c_n c4_p c4_n c3_p c3_n c2_p c2_n c1_p c1_n c0_p c0_n )
end
if bench = 4
  set name = hold
  set cases = ( a b c c4 c3 c2 c1 c0 )
  set probes = ( top_p top_n )
end

foreach case $cases
  alterparam sel_{$case} = 1
  if bench = 4
    let rank = rank_{$case}
    set rank = "$&rank"
    alterparam moving = $rank
  end
  setplot const
  let index = 0
  while index < sweep_count
    set i = "$&index"
    let width = grid_$i
    set width = "$&width"
    alterparam w_ref = $width
    alterparam w_vss = $width
    alterparam w_vcm = $width
    if bench = 4
      foreach group a b c c4 c3 c2 c1 c0 t
        let step_index = index - shift_{$group}
        if step_index < 0
          let step_index = 0
        end
        set step_index = "$&step_index"
        let hold_width = grid_$step_index
        set hold_width = "$&hold_width"
        alterparam w_hold_{$group} = $hold_width
      end
    end
    if bench = 2
      let pair = index + 4
      set pair = "$&pair"
      let pair_width = grid_$pair
      set pair_width = "$&pair_width"
      alterparam w_pair = $pair_width
    end
    reset
    tran $t_step $t_stop
    echo "{$name}_{$case}_{$i}_w = $width"
    let last = length(time) - 1
    set last = "$&last"

*   rail: each side to band_lsb of an LSB from its final value, gates to mid-swing
    if bench = 1
      let vdiff = v(tp) - v(tn)
      let step = vdiff[$last] - vdiff[0]
      echo "{$name}_{$case}_{$i}_step = $&step"
      let units = units_{$case}
      let wave_ref = v(tp)
      let final_ref = v(tp)[$last]
      let band_ref = abs(step) * band_lsb / units
      let wave_vss = v(tn)
      let final_vss = v(tn)[$last]
      let band_vss = band_ref
      let wave_ref_gate = v(gate_ref)
      let final_ref_gate = 0
      let band_ref_gate = supply / 2
      let wave_vss_gate = v(gate_vss)
      let final_vss_gate = supply
      let band_vss_gate = supply / 2
    end

*   first: the differential top plates to band_lsb of an LSB from their final value
    if bench = 2
      let vdiff = v(tp) - v(tn)
      let step = vdiff[$last] - vdiff[0]
      echo "{$name}_{$case}_{$i}_step = $&step"
      let wave_diff = vdiff
      let final_diff = vdiff[$last]
      let band_diff = abs(step) * band_lsb / sampled_units
    end

*   hold: each top plate to band_lsb of an LSB from its final value
    if bench = 4
      let vdiff = v(tp) - v(tn)
      let step = vdiff[$last] - vdiff[0]
      echo "{$name}_{$case}_{$i}_step = $&step"
      let units = units_{$case}
      let wave_top_p = v(tp)
      let final_top_p = v(tp)[$last]
      let band_top_p = abs(step) * band_lsb / units
      let wave_top_n = v(tn)
      let final_top_n = v(tn)[$last]
      let band_top_n = band_top_p
    end

*   restore: every bottom plate to restore_band from VCM
    if bench = 3
      foreach group a b c c4 c3 c2 c1 c0
        foreach side p n
          let wave_{$group}_{$side} = v(b{$side}_{$group})
          let final_{$group}_{$side} = supply / 2
          let band_{$group}_{$side} = restore_band
        end
      end
    end

*   last sample outside the band, then the crossing after it
    foreach probe $probes
      let error = abs(wave_{$probe} - final_{$probe})
      let band = band_{$probe}
      let outside = error gt band
      let moved = vecmax(outside)
      if moved = 0
        echo "Error: switch_settle: {$probe} of {$case} never left its band at width $width"
        quit 1
      end
      let samples = vector(length(time))
      let after = vecmax(samples * outside)
      let drift = vecmax(error * (time ge (0.8 * t_stop)))
      let ok = drift le (band / 4)
      if after = $last
        let settle = time[$last] - edge_time
      else
        set after = "$&after"
        let next = after + 1
        set next = "$&next"
        let fraction = (error[$after] - band) / (error[$after] - error[$next])
        let settle = time[$after] + fraction * (time[$next] - time[$after]) - edge_time
      end
      echo "{$name}_{$case}_{$i}_{$probe}_ts = $&settle"
      echo "{$name}_{$case}_{$i}_{$probe}_ok = $&ok"
    end

    destroy all
    let index = index + 1
  end
  alterparam sel_{$case} = 0
end
.endc

.end
