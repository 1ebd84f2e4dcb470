* {{title}}
* {{stamp}}
{{header}}
.option reltol=1e-6 vntol=1e-12 abstol=1e-15

{{netlist}}

* supplies and held inputs
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{inputs}}

xdut {{instance_nodes}} {{cell}}
cload {{output_node}} 0 {{load}}

* Every kept net starts at its balance voltage plus 1 uV times the growing mode, so that the
* stable modes are hardly excited. Without uic the .ic values hold the nets for the initial
* operating point only.
{{initial}}

.control
set num_threads=1
set noaskquit
set numdgt=17

* The run ends once the storage node has left its balance by the stop departure either way. The
* stop time only bounds a run that never gets there.
stop when v(xdut.{{storage_node}}) > {{stop_high}}
stop when v(xdut.{{storage_node}}) < {{stop_low}}
tran {{step}} {{tstop}} 0 {{step}}

let count = length(time)
let all_departure = v(xdut.{{storage_node}}) - {{balance}}
let k = 0
while k < count
  echo "point = $&k"
  let t = time[k]
  let departure = all_departure[k]
  print t departure
  echo "point_end = $&k"
  let k = k + 1
end
echo "points = $&count"
echo "kick_end = 1"
quit 0
.endc
.end
