* {{title}}
* {{stamp}}
{{header}}
.option reltol=1e-5

.param data_lead={{data_lead}} data_trail={{data_trail}}
.param t_ref={{t_ref}}
.param off_sign=1 off_ps=0 off_as=0 off_ys=0
.param offset={off_sign*(off_ps*1e-12 + off_as*1e-18 + off_ys*1e-24)}

{{netlist}}

* supplies and side inputs
vvdd vdd 0 {vdd}
vvss vss 0 0
{{side_inputs}}

* reference clock and data
vclock {{clock_node}} 0 pwl({{clock_pwl}})
vdata {{data_node}} 0 pwl(0 {{data_old}} {t_ref+offset-data_lead} {{data_old}} {t_ref+offset+data_trail} {{data_new}})

xdut {{instance_nodes}} {{cell}}
cload {{output_node}} 0 {{load}}

.control
set num_threads=1
set noaskquit

* bench constants
let t_stop = {{t_stop}}
let t_from = {{t_from}}
let t_ref = {{t_ref}}
let vth = {{threshold}}
let q_new = {{q_new}}
let resolve_band = {{resolve_band}}
let settle_band = {{settle_band}}
let vdd_level = {{vdd_level}}
compose timed_delta values {{timed_delta}}
compose timed_side values {{timed_side}}
let timed_count = length(timed_delta)

* search state
let phase = 0
let point = 0
let scan_count = 0
let scan_dir = 0
let scan_off = {{scan_start}}
let scan_step = {{scan_step}}
let have_cap = 0
let have_miss = 0
let cap_off = 0
let miss_off = 0
let halvings = 0
let unresolved_stop = 0
let timed_k = 0
let delta0 = 0
let bracket = 0
let cap_dir = -1
let failed = 0{{secant_state}}

* Every transient is one point, and a point's echo lines sit between its point and point_end lines.
* The host ties any error line between them to that point alone.
while phase < 4
  if point ge {{max_points}}
    echo "point_limit = 1"
    let failed = 1
    let phase = 4
    break
  end

  * offset of this point
  let run_it = 1
  if phase eq 0
    let off = scan_off
  end
  if phase eq 1
{{bisection_offset}}
  end
  if phase eq 2
    let delta_k = timed_delta[timed_k]
    let off = delta0 + cap_dir*(2*timed_side[timed_k] - 1)*delta_k
    if delta_k lt 10*bracket
      let run_it = 0
    end
  end
  if phase eq 3
    let off = delta0 + cap_dir*{{relaxed}}
  end

  let state = -1
  if run_it eq 1
    * Offsets go in three exact parts because $& keeps six significant digits.
    let off_sign = 1 - 2*(off lt 0)
    let off_abs = abs(off)
    let off_ps = floor(off_abs/1e-12)
    let off_rest = off_abs - off_ps*1e-12
    let off_as = floor(off_rest/1e-18)
    let off_ys = (off_rest - off_as*1e-18)/1e-24
    alterparam off_sign = $&off_sign
    alterparam off_ps = $&off_ps
    alterparam off_as = $&off_as
    alterparam off_ys = $&off_ys
    reset

    echo "point = $&point"
    echo "phase = $&phase"
    echo "off_sign = $&off_sign"
    echo "off_ps = $&off_ps"
    echo "off_as = $&off_as"
    echo "off_ys = $&off_ys"
    if phase eq 2
      let side_k = timed_side[timed_k]
      echo "delta_index = $&timed_k"
      echo "side = $&side_k"
    end
    tran {{t_step}} {{t_stop}} 0 {{t_max}}

    * stop time and the levels at the end of initialisation and at the end
    let n = length(time)
    let t_end = time[n-1]
    let reached = t_end ge (t_stop - 1e-15)
    let q_end = v({{output_node}})[n-1]
    let index = vector(n-1)
    let settled = vecmax((time[0,n-2] le t_from)*(index + 1)) - 1
    let q_init = v({{output_node}})[settled]

    * Q, then both loop nets: the last crossing of mid-rail for Q alone, then for each wave the
    * last entry into the 10 % band of the rail it ends at
    let wave_k = 0
    let settle_time = 0
    let settle_any = 0
    let loop_mid = 0
    while wave_k lt 4
      if wave_k le 1
        let wave = v({{output_node}})
      end
      if wave_k eq 2
        let wave = v(xdut.{{loop_a}})
      end
      if wave_k eq 3
        let wave = v(xdut.{{loop_b}})
      end
      let wave_end = wave[n-1]
      let crossing_level = vth
      if wave_k ge 1
        let crossing_level = settle_band
        if wave_end gt vth
          let crossing_level = vdd_level - settle_band
        end
        if abs(wave_end - vth) lt resolve_band
          let loop_mid = 1
        end
      end
      let level = wave - crossing_level
      let product = level[0,n-2]*level[1,n-1]
      let hit = (product le 0)*(time[0,n-2] ge t_from)
      let last = vecmax(hit*(index + 1)) - 1
      let crossed = last ge 0
      let t_cross = 0
      if crossed eq 1
        let v0 = level[last]
        let v1 = level[last+1]
        let t0 = time[last]
        let t1 = time[last+1]
        let t_cross = t0 - t_ref
        if v1 ne v0
          let t_cross = t0 + (t1 - t0)*(0 - v0)/(v1 - v0) - t_ref
        end
      end
      if wave_k eq 0
        let cross50 = crossed
        let tcq50 = t_cross
      end
      if wave_k ge 1
        if crossed eq 1
          if settle_any eq 0
            let settle_time = t_cross
            let settle_last = wave_k
          end
          if t_cross gt settle_time
            let settle_time = t_cross
            let settle_last = wave_k
          end
          let settle_any = 1
        end
      end
      let wave_k = wave_k + 1
    end
    let resolved = abs(q_end - vth) ge resolve_band
    let captured = (q_end gt vth) eq (q_new gt vth)
    let point_state = -1
    if reached eq 1
      if resolved + (1 - loop_mid) eq 2
        let point_state = captured
      end
    end
    echo "stop = $&reached"
    echo "t_end = $&t_end"
    echo "q_init = $&q_init"
    echo "q_end = $&q_end"
    echo "state = $&point_state"
    echo "cross50 = $&cross50"
    if cross50 eq 1
      echo "tcq50 = $&tcq50"
    end
    echo "cross = $&settle_any"
    if settle_any eq 1
      echo "tcq = $&settle_time"
      echo "settle_wave = $&settle_last"
    end
    echo "point_end = $&point"

    * carry the result into the const plot before the transient is dropped
    set result_plot = $curplot
    setplot const
    let state = {$result_plot}.point_state{{secant_carry}}
    destroy all
    let point = point + 1
  else
    let side_k = timed_side[timed_k]
    echo "point = $&point"
    echo "phase = $&phase"
    echo "delta_index = $&timed_k"
    echo "side = $&side_k"
    echo "inside_bracket = 1"
    echo "point_end = $&point"
    let point = point + 1
  end

  * next step of the search
  if phase eq 3
    let phase = 4
  end
  if phase eq 2
    let timed_k = timed_k + 1
    if timed_k ge timed_count
      let phase = {{after_timed}}
    end
  end
  if phase eq 1
    let halvings = halvings + 1{{secant_update}}
    if state eq 1
      let cap_off = off
    end
    if state eq 0
      let miss_off = off
    end
    if state lt 0
      let unresolved_stop = 1
    end
    let width = abs(cap_off - miss_off)
    let bisect_done = unresolved_stop + (width lt {{min_bracket}}) + (halvings ge {{max_halvings}})
    if bisect_done gt 0
      let delta0 = 0.5*(cap_off + miss_off)
      let bracket = width
      let cap_dir = 1 - 2*(cap_off lt miss_off)
      let phase = {{after_search}}
    end
  end
  if phase eq 0
    if state lt 0
      echo "scan_unresolved = 1"
      let failed = 1
      let phase = 4
    else
      if state eq 1
        let have_cap = 1
        let cap_off = off
      else
        let have_miss = 1
        let miss_off = off
      end
      if scan_dir eq 0
        let scan_dir = 1 - 2*(state eq 0)
      end
      let scan_count = scan_count + 1
      if have_cap + have_miss eq 2
        let phase = 1
      else
        if scan_count ge {{scan_limit}}
          echo "scan_no_bracket = 1"
          let failed = 1
          let phase = 4
        end
        let scan_off = scan_off + scan_dir*scan_step
        let scan_step = scan_step*{{scan_growth}}
      end
    end
  end
end

* balance result
if failed eq 0
  let end_sign = 1 - 2*(cap_off lt 0)
  let end_abs = abs(cap_off)
  let end_ps = floor(end_abs/1e-12)
  let end_rest = end_abs - end_ps*1e-12
  let end_as = floor(end_rest/1e-18)
  let end_ys = (end_rest - end_as*1e-18)/1e-24
  echo "cap_sign = $&end_sign"
  echo "cap_ps = $&end_ps"
  echo "cap_as = $&end_as"
  echo "cap_ys = $&end_ys"
  let end_sign = 1 - 2*(miss_off lt 0)
  let end_abs = abs(miss_off)
  let end_ps = floor(end_abs/1e-12)
  let end_rest = end_abs - end_ps*1e-12
  let end_as = floor(end_rest/1e-18)
  let end_ys = (end_rest - end_as*1e-18)/1e-24
  echo "miss_sign = $&end_sign"
  echo "miss_ps = $&end_ps"
  echo "miss_as = $&end_as"
  echo "miss_ys = $&end_ys"
  echo "halvings = $&halvings"
  echo "unresolved_stop = $&unresolved_stop"
end
echo "failed = $&failed"
echo "sweep_end = $&point"
quit 0
.endc

.end
