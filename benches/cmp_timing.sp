ht_comparator decision time, ready delay, power and input capacitance

.param vd = 0
.param vc = 0.6
.param code = 16
.param teval = 45n

* inputs through the DAC top plates
vinp srcp vss dc {vc + vd/2} ac 1
vinn srcn vss dc {vc - vd/2} ac 1 180
rinp srcp inp 100
rinn srcn inn 100
cinp inp vss 15.4p
cinn inn vss 15.4p

* supplies and clock
vsupply vdd vss dc {vdd}
vlogic vddl vss dc {vdd}
vground vss 0 dc 0
vclock clksrc vss pulse(0 {vdd} 2n 1n 1n {teval} 100n)
rclock clksrc clk_comp 50

* trim code
vt4 trim4 vss dc {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 trim3 vss dc {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 vss dc {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 vss dc {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 vss dc {vdd*(code - 2*floor(code/2))}

* input current sense
vsensep inp inpc dc 0
vsensen inn innc dc 0

xdut inpc innc clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss ht_comparator

* register pins on each decision, clocked by ready
xfp1 ready outp vddl vss vss vddl vddl qp1 sky130_fd_sc_hd__dfrtp_1
xfp2 ready outp vddl vss vss vddl vddl qp2 sky130_fd_sc_hd__dfrtp_1
xfn1 ready outn vddl vss vss vddl vddl qn1 sky130_fd_sc_hd__dfrtp_1
xfn2 ready outn vddl vss vss vddl vddl qn2 sky130_fd_sc_hd__dfrtp_1
cop outp vss 10f
con outn vss 10f
crd ready vss 10f
cq1 qp1 vss 10f
cq2 qp2 vss 10f
cq3 qn1 vss 10f
cq4 qn2 vss 10f

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(clk_comp) v(xdut.xp) v(xdut.xn) i(vsupply) v(inp) i(vsensep)

* measure the differential input capacitance in reset, which loads the DAC top plates
ac lin 1 1meg 1meg
let cin_reset_ff = 1e15*imag(i(vsensep)/v(inp))/(2*pi*1e6)
echo cin_reset_ff = $&cin_reset_ff
destroy all

* bisect the trip point at code 16 on the sign of the latch
set low = -0.064
set high = 0.064
let step = 0
while step < 14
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
let trip = ($low + $high)/2
let offset_mv = 1000*trip
echo offset_mv = $&offset_mv

* time 20 uV of overdrive either way from the trip point
alterparam vc = 0.6
alterparam code = 16
let overdrives = vector(2)
let overdrives[0] = 20e-6
let overdrives[1] = -20e-6
let decide = vector(2)
let delays = vector(2)
let side = 0
while side < 2
  let drive = trip + overdrives[side]
  alterparam vd = $&drive
  reset
  tran 0.02n 50n
  let half = v(vdd)[0]/2
  meas tran tclock when v(clk_comp)=$&half rise=1
  if side = 0
    meas tran tdecide when v(outp)=$&half rise=1
  else
    meas tran tdecide when v(outn)=$&half rise=1
  end
  meas tran tready when v(ready)=$&half rise=1
  let decide[side] = tdecide - tclock
  let delays[side] = tready - tdecide
  destroy all
  let side = side + 1
end
let t_decide_20uv_ns = 0.5e9*(decide[0] + decide[1] + abs(decide[0] - decide[1]))
let ready_delay_ns = 0.5e9*(delays[0] + delays[1] - abs(delays[0] - delays[1]))
echo t_decide_20uv_ns = $&t_decide_20uv_ns
echo ready_delay_ns = $&ready_delay_ns

* time and charge one full cycle at 1 mV of overdrive, reset included
let drive = trip + 1e-3
alterparam vd = $&drive
alterparam teval = 20e-9
reset
tran 0.02n 40n
let half = v(vdd)[0]/2
meas tran tclock when v(clk_comp)=$&half rise=1
meas tran tdecide when v(outp)=$&half rise=1
let t_decide_1mv_ns = 1e9*(tdecide - tclock)
echo t_decide_1mv_ns = $&t_decide_1mv_ns
meas tran charge integ i(vsupply) from=0 to=40n
let supply = v(vdd)[0]
let energy_pj = -1e12*charge*supply
let power_uw = energy_pj*11
echo energy_pj = $&energy_pj
echo power_uw = $&power_uw
.endc
.end
