* {{title}}
* {{stamp}}
{{header}}
.option {{solver_options}}

{{parameters}}

{{netlist}}

* supplies, and every input at its idle level until its own edges come
{{supplies}}
{{sources}}

{{instance}}
{{loads}}

.control
set num_threads=1
set noaskquit

let point = 0
while point lt {{points}}
{{point_parameters}}
  reset

  echo "point = $&point"
  tran 1p {{t_stop}} 0 {{t_max}}

  * charge delivered by the swung pin's own source over each edge, trapezoidal
  let n = length(time)
  let t_end = time[n-1]
  let reached = t_end ge ({{t_stop}} - 1e-15)
{{point_current}}
  let pieces = -0.5*(current[0,n-2] + current[1,n-1])*(time[1,n-1] - time[0,n-2])
  let in_first = (time[0,n-2] ge {{first_from}})*(time[1,n-1] le {{first_to}})
  let in_second = (time[0,n-2] ge {{second_from}})*(time[1,n-1] le {{second_to}})
  let charge_first = mean(pieces*in_first)*(n-1)
  let charge_second = mean(pieces*in_second)*(n-1)
  echo "stop = $&reached"
  echo "charge_first = $&charge_first"
  echo "charge_second = $&charge_second"
  echo "point_end = $&point"

  setplot const
  destroy all
  let point = point + 1
end
echo "deck_end = $&point"
quit 0
.endc

.end
