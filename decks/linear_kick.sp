* {{title}}
* {{stamp}}
.lib cornerMOSlv.lib {{section}}
.temp {{temperature}}
.option seed=1
.option reltol=1e-6 abstol=1e-18 vntol=1e-12

* Linear network at the balance point, nodes at AC ground on 0
{{elements}}

* 1 uV along the growing mode
{{start}}

.control
set num_threads=1
set noaskquit
set numdgt=17
tran {{max_step}} {{stop}} 0 {{max_step}}
let count = length(time)
let k = 0
while k < count
  echo "point = $&k"
  let t = time[k]
  let departure = v({{storage_node}})[k]
  print t departure
  echo "point_end = $&k"
  let k = k + 1
end
echo "points = $&count"
echo "kick_end = 1"
quit 0
.endc
.end
