ht_comparator trim span

.param vd = 0
.param vc = 0.6
.param code = 16
.param tstop = 30n

* inputs through the DAC top plates
vinp srcp vss dc {vc + vd/2}
vinn srcn vss dc {vc - vd/2}
rinp srcp inp 100
rinn srcn inn 100
cinp inp vss 15.4p
cinn inn vss 15.4p

* supply and clock
vsupply vdd vss dc {vdd}
vground vss 0 dc 0
vclock clksrc vss pulse(0 {vdd} 2n 1n 1n {tstop} {2*tstop})
rclock clksrc clk_comp 50

* trim code
vt4 trim4 vss dc {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 trim3 vss dc {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 vss dc {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 vss dc {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 vss dc {vdd*(code - 2*floor(code/2))}

xdut inp inn clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss ht_comparator

cop outp vss 10f
con outn vss 10f
crd ready vss 10f

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(clk_comp) v(xdut.xp) v(xdut.xn) i(vsupply)

* list the cases: common mode, then trim code
compose cases_vc values 0.6 0.6 0.6
compose cases_code values 16 0 31
compose offsets values 0 0 0

let case = 0
while case < 3
  let vcase = cases_vc[case]
  let ccase = cases_code[case]
  alterparam vc = $&vcase
  alterparam code = $&ccase
  set low = -0.08
  set high = 0.08

  * bisect the trip point on the latch sign
  let step = 0
  while step < 13
    let middle = ($low + $high)/2
    alterparam vd = $&middle
    reset
    tran 0.05n 30n
    let last = length(time) - 1
    let sign = v(xdut.xn)[last] - v(xdut.xp)[last]
    if sign > 0
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end
  let result = ($low + $high)/2
  let offsets[case] = result
  echo case $&vcase $&ccase offset $&result
  let case = case + 1
end

let offset_mv = 1000*offsets[0]
let step_mean = 1000*(offsets[2] - offsets[1])/31
echo step_mean_mv = $&step_mean
.endc
.end
