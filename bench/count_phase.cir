* Divider phase of the count run, up to the first div edge after the logic's reset

.param tref_first=1u

* The run stops on breakpoints and resumes rather than watching div through a source of its own,
* so that it is the count run's deck, element for element, up to the first reference edge. The
* reference may not start before the ring has settled into its forced band, so the search starts
* at 32 ns.
.control
set num_threads=1
set numdgt=12
set xtrtol=7
option klu
stop when time > 32n
tran 25p 100n 0 25p
delete all
if v(div)[length(v(div)) - 1] > 0.9
  stop when v(div) < 0.9
  resume
  delete all
end
stop when v(div) > 0.9
resume
let t_div = -1
meas tran t_div when v(div)=0.9 rise=1 td=32n
if t_div < 0
  echo "count: no divider edge between 32 ns and 100 ns"
  quit 1
end
print t_div
rusage all
.endc
