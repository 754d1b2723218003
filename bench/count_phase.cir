* Divider phase of the whole loop before any reference edge, for the start of the count run

.param tref_first=1u t_pump_on=1u

.control
set num_threads=1
set numdgt=12
set xtrtol=7
option klu
tran 25p 120n 0 25p
let t_div = -1
meas tran t_div when v(div)=0.9 rise=2
if t_div < 0
  echo "count: no second divider edge in the first 120 ns"
  quit 1
end
print t_div
.endc
