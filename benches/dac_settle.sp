ht_cdac settling, step size and reference energy

.param tedge=1n
.param trelease=100n
.param tmsb=150n
.param tlsb=600n
.param treset=700n

* supplies and the reference with its board capacitor
Vvdd vdd 0 {vdd}
Vreg vdd_reg 0 {vdd}
Vsrc vref_src 0 {vref}
Rref vref_src vref_board 10
Cboard vref_board 0 100n
Vref_sense vref_board vref 0

* plates sampled at the common mode by the converter's own switches
* track starts low so that the boot capacitors charge before the plates track.
Vcm cm 0 {vcm}
Vtrack track_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd} {trelease} {vdd} {trelease+tedge} 0 {treset} 0 {treset+tedge} {vdd})
Rtrack track_src track 50
Xswp cm top_p track vdd 0 ht_sample_switch
Xswn cm top_n track vdd 0 ht_sample_switch

* comparator in reset at trim code 16, and the wire estimate on each plate
Vcmp_clock cmp_clock 0 0
Xcmp top_p top_n cmp_clock vdd cmp_clock cmp_clock cmp_clock cmp_clock cmp_outp cmp_outn cmp_ready vdd 0 ht_comparator
Cwire_p top_p 0 10f
Cwire_n top_n 0 10f

* one conversion pattern, steps alternating between the sides
.param t8={tmsb} t7={tmsb+50n} t6={tmsb+100n} t5={tmsb+150n} t4={tmsb+200n}
.param t3={tmsb+250n} t2={tmsb+300n} t1={tmsb+350n} t0={tlsb}
Vdp8 sp8 0 pwl(0 0 {t8} 0 {t8+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdn7 sn7 0 pwl(0 0 {t7} 0 {t7+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdp6 sp6 0 pwl(0 0 {t6} 0 {t6+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdn5 sn5 0 pwl(0 0 {t5} 0 {t5+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdp4 sp4 0 pwl(0 0 {t4} 0 {t4+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdn3 sn3 0 pwl(0 0 {t3} 0 {t3+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdp2 sp2 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdn1 sn1 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vdp0 sp0 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
Vidle idle 0 0

* bit registers stand in as kit buffers driven through 100 ohm
.subckt bitdrive source out vdd
Rsource source in 100
Xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends
Xsp8 sp8 dp8 vdd_reg bitdrive
Xsn7 sn7 dn7 vdd_reg bitdrive
Xsp6 sp6 dp6 vdd_reg bitdrive
Xsn5 sn5 dn5 vdd_reg bitdrive
Xsp4 sp4 dp4 vdd_reg bitdrive
Xsn3 sn3 dn3 vdd_reg bitdrive
Xsp2 sp2 dp2 vdd_reg bitdrive
Xsn1 sn1 dn1 vdd_reg bitdrive
Xsp0 sp0 dp0 vdd_reg bitdrive
Xsi8 idle dn8 vdd_reg bitdrive
Xsi7 idle dp7 vdd_reg bitdrive
Xsi6 idle dn6 vdd_reg bitdrive
Xsi5 idle dp5 vdd_reg bitdrive
Xsi4 idle dn4 vdd_reg bitdrive
Xsi3 idle dp3 vdd_reg bitdrive
Xsi2 idle dn2 vdd_reg bitdrive
Xsi1 idle dp1 vdd_reg bitdrive
Xsi0 idle dn0 vdd_reg bitdrive

Xdac top_p top_n dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd 0 ht_cdac

.control
set num_threads=1
option reltol=1e-5 method=gear
save top_p top_n dp8 dp0 vref vdd vref_sense#branch vvdd#branch
tran 0.02n 800n 0 0.1n

let diff = v(top_p) - v(top_n)
let lsb = 2.344e-3

* MSB step size against vref 256/512
meas tran d8_before find diff at=145n
meas tran d8_after find diff at=195n
meas tran vref8 find v(vref) at=195n
let step8 = d8_before - d8_after
let ideal8 = vref8 * 256 / 512
let gain_err8 = 100 * (step8 - ideal8) / ideal8

* LSB step size against vref 1/512
meas tran d0_before find diff at=595n
meas tran d0_after find diff at=695n
meas tran vref0 find v(vref) at=695n
let step0 = d0_before - d0_after
let ideal0 = vref0 / 512
let gain_err0 = 100 * (step0 - ideal0) / ideal0

* settling of the MSB step to 0.25 LSB from the dp8 edge
meas tran tedge8 when v(dp8)=0.9 rise=1
let error8 = abs(diff - d8_after)
meas tran tlast8 when error8=0.586e-3 fall=last from=150n to=195n
let settle = (tlast8 - tedge8) * 1e9

* reference energy over the pattern and the reset
let pvref = v(vref) * i(vref_sense)
meas tran evref integ pvref from=110n to=790n
let pvdd = -v(vdd) * i(vvdd)
meas tran evdd integ pvdd from=110n to=790n

let msb_step_mv = step8 * 1e3
let lsb_step_mv = step0 * 1e3
let gain_err_pct = max(abs(gain_err8), abs(gain_err0))
let vref_energy = evref * 1e12
let vdd_energy = evdd * 1e12
echo "settle_ns = $&settle"
echo "msb_step_mv = $&msb_step_mv"
echo "lsb_step_mv = $&lsb_step_mv"
echo "gain_err8_pct = $&gain_err8"
echo "gain_err0_pct = $&gain_err0"
echo "gain_err_pct = $&gain_err_pct"
echo "vref_energy_pj = $&vref_energy"
echo "dac_vdd_energy_pj = $&vdd_energy"
.endc
.end
