* {{title}}
* {{stamp}}
{{header}}
.option reltol=1e-5

{{subcircuits}}

* supplies and inputs
vvdd vdd 0 {vdd}
vvss vss 0 0
{{sources}}

* mapped netlist
{{instances}}

.control
set num_threads=1
set noaskquit
tran {{t_step}} {{t_stop}} 0 {{t_max}}

* bench constants
compose window_start values {{window_start}}
compose window_end values {{window_end}}
compose on_output values {{on_output}}
compose rising values {{rising}}
compose level values {{level}}
let measurements = length(window_start)

let n = length(time)
let t_end = time[n-1]
echo "t_end = $&t_end"
let index = vector(n-1)

* Each window is one point: the crossings of its wave in the wanted and the other direction, the
* first wanted one, and the wave's level where the window opens and closes.
let k = 0
while k lt measurements
  if on_output[k] eq 1
    let wave = v({{output_node}})
  else
    let wave = v({{clock_node}})
  end
  let above = wave - level[k]
  let early = above[0,n-2]
  let late = above[1,n-1]
  let inside = (time[0,n-2] ge window_start[k])*(time[0,n-2] lt window_end[k])
  let up = (early lt 0)*(late ge 0)*inside
  let down = (early ge 0)*(late lt 0)*inside
  if rising[k] eq 1
    let wanted = up
    let other = down
  else
    let wanted = down
    let other = up
  end
  let wanted_count = mean(wanted)*length(wanted)
  let other_count = mean(other)*length(other)
  let open_at = vecmax((time[0,n-2] le window_start[k])*(index + 1)) - 1
  let close_at = vecmax((time[0,n-2] le window_end[k])*(index + 1)) - 1
  let open_level = wave[open_at]
  let close_level = wave[close_at]

  echo "point = $&k"
  echo "crossings = $&wanted_count"
  echo "reverse = $&other_count"
  echo "open_level = $&open_level"
  echo "close_level = $&close_level"
  if wanted_count gt 0.5
    let first = vecmin(wanted*index + (1 - wanted)*n)
    let v0 = above[first]
    let v1 = above[first+1]
    let t0 = time[first]
    let t1 = time[first+1]
    let t_cross = t0 + (t1 - t0)*(0 - v0)/(v1 - v0)
    echo "crossing = $&t_cross"
  end
  echo "point_end = $&k"
  let k = k + 1
end
echo "measurements = $&measurements"
quit 0
.endc

.end
