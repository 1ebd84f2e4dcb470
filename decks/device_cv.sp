* {{title}}
* {{stamp}}
{{header}}
.option reltol=1e-6 abstol=1e-15

* The same grid as device_iv.sp. Values are the operating-point outputs of the PSP instance inside
* the kit's wrapper, intrinsic capacitances apart from overlap and junction ones.
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
x1 d g s b {{model}} {{instance}}

.control
set num_threads=1
set noaskquit
set numdgt=17
save v(d) v(g) v(s) v(b)
save @{{device}}[cgg]
save @{{device}}[cgd]
save @{{device}}[cgs]
save @{{device}}[cgb]
save @{{device}}[cdg]
save @{{device}}[cdd]
save @{{device}}[cds]
save @{{device}}[cdb]
save @{{device}}[csg]
save @{{device}}[csd]
save @{{device}}[css]
save @{{device}}[csb]
save @{{device}}[cbg]
save @{{device}}[cbd]
save @{{device}}[cbs]
save @{{device}}[cbb]
save @{{device}}[cgsol]
save @{{device}}[cgdol]
save @{{device}}[cjs]
save @{{device}}[cjd]
save @{{device}}[vth]
save @{{device}}[weff]
save @{{device}}[leff]
save @{{device}}[lp_tox]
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
    let k = 0
    while k < count
      echo "point = $&point"
      echo "curve = $&curve"
      let vg = v(g)[k]
      let vd = v(d)[k]
      let vs = v(s)[k]
      let vb = v(b)[k]
      let cgg = @{{device}}[cgg][k]
      let cgd = @{{device}}[cgd][k]
      let cgs = @{{device}}[cgs][k]
      let cgb = @{{device}}[cgb][k]
      let cdg = @{{device}}[cdg][k]
      let cdd = @{{device}}[cdd][k]
      let cds = @{{device}}[cds][k]
      let cdb = @{{device}}[cdb][k]
      let csg = @{{device}}[csg][k]
      let csd = @{{device}}[csd][k]
      let css = @{{device}}[css][k]
      let csb = @{{device}}[csb][k]
      let cbg = @{{device}}[cbg][k]
      let cbd = @{{device}}[cbd][k]
      let cbs = @{{device}}[cbs][k]
      let cbb = @{{device}}[cbb][k]
      let cgsol = @{{device}}[cgsol][k]
      let cgdol = @{{device}}[cgdol][k]
      let cjs = @{{device}}[cjs][k]
      let cjd = @{{device}}[cjd][k]
      let vth = @{{device}}[vth][k]
      let weff = @{{device}}[weff][k]
      let leff = @{{device}}[leff][k]
      let lp_tox = @{{device}}[lp_tox][k]
      print vg vd vs vb cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgsol cgdol cjs cjd vth weff leff lp_tox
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
