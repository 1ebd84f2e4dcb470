* {{title}}
* {{stamp}}
{{header}}
.option reltol=1e-6 abstol=1e-15

* Every bias is a node voltage against the grounded source. A p-channel device is swept with
* negative gate and drain voltages and a positive body voltage.
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
x1 d g s b {{model}} {{instance}}

.control
set num_threads=1
set noaskquit
set numdgt=17
save v(d) v(g) v(s) v(b) i(vd)
let point = 0
let curve = 0

* Each body level runs the transfer curves (gate swept, one per drain level) and then the output
* curves (drain swept, one per gate level)
foreach body {{body_levels}}
  alter vb dc = $body
  let in_body = 0
  foreach level {{drain_levels}} {{gate_levels}}
    if in_body < {{transfer_curves}}
      alter vd dc = $level
      dc vg 0 {{gate_stop}} {{gate_step}}
    else
      alter vg dc = $level
      dc vd 0 {{drain_stop}} {{drain_step}}
    end
    let count = length(v(g))
    let all_id = -i(vd)
    let k = 0
    while k < count
      echo "point = $&point"
      echo "curve = $&curve"
      let vg = v(g)[k]
      let vd = v(d)[k]
      let vs = v(s)[k]
      let vb = v(b)[k]
      let id = all_id[k]
      print vg vd vs vb id
      echo "point_end = $&point"
      let point = point + 1
      let k = k + 1
    end
    let curve = curve + 1
    let in_body = in_body + 1
    setplot const
    destroy all
  end
end

echo "points = $&point"
echo "curves = $&curve"
echo "sweep_end = 1"
quit 0
.endc
.end
