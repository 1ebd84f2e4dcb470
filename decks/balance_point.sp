* {{title}}
* {{stamp}}
{{header}}
.option reltol=1e-6

{{netlist}}

* supplies and held inputs
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{inputs}}

xdut {{instance_nodes}} {{cell}}
cload {{output_node}} 0 {{load}}

* The storage node is forced, which opens the loop. The source's current is zero at the two
* stable states and at the balance between them.
vforce xdut.{{storage_node}} 0 {{force}}

.control
set num_threads=1
set noaskquit
set numdgt=17
let sweep = {{sweep}}

if sweep eq 1
  dc vforce {{start}} {{stop}} {{step}}
  let count = length(v(xdut.{{storage_node}}))
  let all_storage = v(xdut.{{storage_node}})
  let all_current = i(vforce)
  let k = 0
  while k < count
    echo "point = $&k"
    let storage = all_storage[k]
    let current = all_current[k]
    print storage current
    echo "point_end = $&k"
    let k = k + 1
  end
  echo "points = $&count"
else
  op
  let current = i(vforce)
  print current

  * every net of the subcircuit, ports at their own nodes
{{net_values}}

  * One block per transistor, in netlist order. ids is PSP's own, positive when a p-channel
  * device conducts as well.
  let k = 0
  foreach device {{devices}}
    echo "point = $&k"
    let ids = @{$device}[ids]
    let gm = @{$device}[gm]
    let gds = @{$device}[gds]
    let gmb = @{$device}[gmb]
    let cgg = @{$device}[cgg]
    let cgd = @{$device}[cgd]
    let cgs = @{$device}[cgs]
    let cgb = @{$device}[cgb]
    let cdg = @{$device}[cdg]
    let cdd = @{$device}[cdd]
    let cds = @{$device}[cds]
    let cdb = @{$device}[cdb]
    let csg = @{$device}[csg]
    let csd = @{$device}[csd]
    let css = @{$device}[css]
    let csb = @{$device}[csb]
    let cbg = @{$device}[cbg]
    let cbd = @{$device}[cbd]
    let cbs = @{$device}[cbs]
    let cbb = @{$device}[cbb]
    let cgsol = @{$device}[cgsol]
    let cgdol = @{$device}[cgdol]
    let cjs = @{$device}[cjs]
    let cjd = @{$device}[cjd]
    let vth = @{$device}[vth]
    let weff = @{$device}[weff]
    let leff = @{$device}[leff]
    let lp_tox = @{$device}[lp_tox]
    print ids gm gds gmb cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgsol cgdol cjs cjd vth weff leff lp_tox
    echo "point_end = $&k"
    let k = k + 1
  end
  echo "devices = $&k"
end

echo "balance_end = 1"
quit 0
.endc
.end
