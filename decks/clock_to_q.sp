* {{title}}
* {{stamp}}
{{header}}
.option {{solver_options}}

{{parameters}}

{{netlist}}

* supplies and held inputs
{{supplies}}
{{held}}

* timed input and the data it loads
{{related_source}}
{{data_source}}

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
  echo "slew = $&slew_now"
  echo "load = $&load_now"
  tran 1p $&t_stop 0 {{t_max}}

  * levels before each timed ramp and at the end
  let n = length(time)
  let index = vector(n-1)
  let t_end = time[n-1]
  let reached = t_end ge (t_stop - 1e-15)
  let before_one = vecmax((time[0,n-2] le start_one)*(index + 1)) - 1
  let before_two = vecmax((time[0,n-2] le start_two)*(index + 1)) - 1
  let level_one = {{output}}[before_one]
  let level_two = {{output}}[before_two]
  let level_end = {{output}}[n-1]

  * threshold crossings of both output edges, echoed from the timed edges because $& keeps six digits
{{searches}}
  echo "stop = $&reached"
  echo "level_one = $&level_one"
  echo "level_two = $&level_two"
  echo "level_end = $&level_end"
  echo "mid_one_found = $&mid_one_found"
  echo "low_one_found = $&low_one_found"
  echo "high_one_found = $&high_one_found"
  echo "mid_two_found = $&mid_two_found"
  echo "low_two_found = $&low_two_found"
  echo "high_two_found = $&high_two_found"
  let delay_one = mid_one - t_one_now
  let delay_two = mid_two - t_two_now
  let span_one = high_one - low_one
  let span_two = high_two - low_two
  echo "delay_one = $&delay_one"
  echo "delay_two = $&delay_two"
  echo "span_one = $&span_one"
  echo "span_two = $&span_two"
  echo "point_end = $&point"

  setplot const
  destroy all
  let point = point + 1
end
echo "deck_end = $&point"
quit 0
.endc

.end
