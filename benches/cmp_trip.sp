ht_comparator trip point at trim code 16

.param vd = 0
.include $ROOT/build/xschem/ht_cdac.spice

* inputs through the DAC top plates, every bit at rest
vinp srcp vss dc {vcm + vd/2}
vinn srcn vss dc {vcm - vd/2}
rinp srcp inp 100
rinn srcn inn 100
xload inp inn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vref vdd vss ht_cdac
vreference vrefsrc vss dc {vref}
rreference vrefsrc vref 10

* supply and clock
vsupply vdd vss dc {vdd}
vground vss 0 dc 0
vclock clksrc vss pulse(0 {vdd} 1n 1n 1n 60n 100n)
rclock clksrc clk_comp 50

* trim code 16
vt4 trim4 vss dc {vdd}
vt3 trim3 vss dc 0
vt2 trim2 vss dc 0
vt1 trim1 vss dc 0
vt0 trim0 vss dc 0

xdut inp inn clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss ht_comparator
cop outp vss 10f
con outn vss 10f
crd ready vss 10f

.control
set num_threads=1
save v(outp) v(outn) v(vdd)

* bisect the trip point on the decision at 30 ns, 8 uV in the end
let low = -0.064
let high = 0.064
let undecided = 0
let step = 0
while step < 14
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 0.05n 30n
  let last = length(time) - 1
  let swing = v(outp)[last] - v(outn)[last]
  let rail = v(vdd)[0]/2
  if abs(swing) < rail
    let undecided = undecided + 1
  end
  if swing > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

* report only a trip point inside the bracket, reached by full decisions
let offset_mv = 500*(low + high)
if undecided > 0
  echo error: $&undecided decisions left both outputs away from the rails
else
  if abs(offset_mv) > 63
    echo error: no trip point inside +-64 mV
  else
    echo offset_mv = $&offset_mv
  end
end
.endc
.end
