* {{title}}
* {{stamp}}
{{header}}
.option {{solver_options}}

.param t_ref={{t_ref}} offset={{offset}}

{{netlist}}

* supplies and held inputs
{{supplies}}
{{held}}

* clock and constrained pin
{{clock_source}}
{{pin_source}}

{{instance}}
{{loads}}

.control
set num_threads=1
set noaskquit

echo "point = 0"
tran 1p {{t_stop}} 0 {{t_max}}

let n = length(time)
let index = vector(n-1)
let t_end = time[n-1]
let reached = t_end ge ({{t_stop}} - 1e-15)
let out = v({{output_node}})
let checked = vecmax((time[0,n-2] le {{t_check}})*(index + 1)) - 1
let q_check = out[checked]
let closed = vecmax((time[0,n-2] le {{t_closed}})*(index + 1)) - 1
let q_closed = out[closed]
let q_end = out[n-1]

* last threshold crossing of Q after the check
let level = out - {{threshold}}
let product = level[0,n-2]*level[1,n-1]
let hit = (product le 0)*(time[0,n-2] ge {{t_check}})
let last = vecmax(hit*(index + 1)) - 1
let cross = last ge 0
let t_cross = 0
if cross eq 1
  let v0 = level[last]
  let v1 = level[last+1]
  let t0 = time[last]
  let t1 = time[last+1]
  let t_cross = t0
  if v1 ne v0
    let t_cross = t0 + (t1 - t0)*(0 - v0)/(v1 - v0)
  end
end

* Delays are echoed from the edges, because $& keeps six significant digits
let tcq = t_cross - {{t_ref}}
let tdq = t_cross - ({{t_ref}} + {{offset}})

* largest excursion of Q from its old level after the check
let excursion = vecmax(abs(out - {{q_old}})*(time ge {{t_check}}))

echo "stop = $&reached"
echo "q_closed = $&q_closed"
echo "q_check = $&q_check"
echo "q_end = $&q_end"
echo "cross = $&cross"
echo "tcq = $&tcq"
echo "tdq = $&tdq"
echo "excursion = $&excursion"
echo "point_end = 0"
quit 0
.endc

.end
