* two transients, the first one stops with timestep too small
v1 a 0 pwl(0 0 1n 0 1.0001n 1)
r1 a x 1k
c1 x 0 1f
d1 x 0 dmod
.model dmod d is=1e-14

.control
set num_threads=1
let point = 0
while point lt 2
  echo "point = $&point"
  * Tolerances far below what double precision can meet force the step down to its floor
  if point eq 0
    option reltol=1e-15 abstol=1e-30 vntol=1e-30 chgtol=1e-30
  else
    option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14
  end
  tran 1p 3n
  let n = length(time)
  let t_end = time[n-1]
  let reached = t_end ge (3e-9 - 1e-15)
  echo "stop = $&reached"
  echo "point_end = $&point"
  setplot const
  let point = point + 1
  destroy all
end
echo "sweep_end = 2"
quit 0
.endc

.end
