* hydrotrim loop clock, track clock and conversion logic

.include $ROOT/build/logic/ht_sar_logic.spice

.param tclk=1000n

* supplies, split to read each block's power
vsupply vdd 0 {vdd}
vclocks vdd vdd_clocks 0
vlogic vdd vdd_logic 0

* clk: one reset-time cycle, then samples at 1550, 2550 and 3550 ns, with a short pulse
* injected at 2575 ns while the second conversion runs
vclk clk_src 0 pwl(0 0 50n 0 51n {vdd} 550n {vdd} 551n 0 1050n 0 1051n {vdd} 1550n {vdd} 1551n 0
+ 2050n 0 2051n {vdd} 2550n {vdd} 2551n 0 2575n 0 2576n {vdd} 2605n {vdd} 2606n 0
+ 3050n 0 3051n {vdd} 3550n {vdd} 3551n 0)
rclk clk_src clk 50

* reset released at 100 ns
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100

* clocks under test
xloop stop ready clk_comp vdd_clocks 0 ht_loop_clock
xtrack clk rst_n clk_comp ready done track stop vdd_clocks 0 ht_track_clock

* conversion logic
xlogic ready outp track rst_n dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ done data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd_logic 0 ht_sar_logic

* comparator stand-in: the decision two delay cells after clk_comp, ready four cells later
* Two cells between decision and ready left only 0.3 ns of setup at ss_1v71_m40, and the SAR
* flops missed every decision; the comparator delays ready by at least 1 ns for this reason.
xdly1 clk_comp 0 0 vdd vdd cmp_d1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2 cmp_d1 0 0 vdd vdd decide sky130_fd_sc_hd__dlygate4sd3_1
xdly3 decide 0 0 vdd vdd cmp_d3 sky130_fd_sc_hd__dlygate4sd3_1
xdly4 cmp_d3 0 0 vdd vdd cmp_d4 sky130_fd_sc_hd__dlygate4sd3_1
xdly5 cmp_d4 0 0 vdd vdd cmp_d5 sky130_fd_sc_hd__dlygate4sd3_1
xdly6 cmp_d5 0 0 vdd vdd cmp_d6 sky130_fd_sc_hd__dlygate4sd3_1
xrdy cmp_d6 0 0 vdd vdd ready sky130_fd_sc_hd__buf_4

* bit under decision, taken from the DAC state
xo8 dp8 dn8 0 0 vdd vdd step8 sky130_fd_sc_hd__or2_1
xo7 dp7 dn7 0 0 vdd vdd step7 sky130_fd_sc_hd__or2_1
xo6 dp6 dn6 0 0 vdd vdd step6 sky130_fd_sc_hd__or2_1
xo5 dp5 dn5 0 0 vdd vdd step5 sky130_fd_sc_hd__or2_1
xo4 dp4 dn4 0 0 vdd vdd step4 sky130_fd_sc_hd__or2_1
xo3 dp3 dn3 0 0 vdd vdd step3 sky130_fd_sc_hd__or2_1
xo2 dp2 dn2 0 0 vdd vdd step2 sky130_fd_sc_hd__or2_1
xo1 dp1 dn1 0 0 vdd vdd step1 sky130_fd_sc_hd__or2_1
xo0 dp0 dn0 0 0 vdd vdd step0 sky130_fd_sc_hd__or2_1
xs9 step8 pat9 0 0 vdd vdd pick9 sky130_fd_sc_hd__and2b_1
xs8 step7 step8 pat8 0 0 vdd vdd pick8 sky130_fd_sc_hd__and3b_1
xs7 step6 step7 pat7 0 0 vdd vdd pick7 sky130_fd_sc_hd__and3b_1
xs6 step5 step6 pat6 0 0 vdd vdd pick6 sky130_fd_sc_hd__and3b_1
xs5 step4 step5 pat5 0 0 vdd vdd pick5 sky130_fd_sc_hd__and3b_1
xs4 step3 step4 pat4 0 0 vdd vdd pick4 sky130_fd_sc_hd__and3b_1
xs3 step2 step3 pat3 0 0 vdd vdd pick3 sky130_fd_sc_hd__and3b_1
xs2 step1 step2 pat2 0 0 vdd vdd pick2 sky130_fd_sc_hd__and3b_1
xs1 step0 step1 pat1 0 0 vdd vdd pick1 sky130_fd_sc_hd__and3b_1
xs0 step0 pat0 0 0 vdd vdd pick0 sky130_fd_sc_hd__and2_1
xm1 pick9 pick8 pick7 pick6 0 0 vdd vdd any_hi sky130_fd_sc_hd__or4_1
xm2 pick5 pick4 pick3 pick2 0 0 vdd vdd any_mid sky130_fd_sc_hd__or4_1
xm3 any_hi any_mid pick1 pick0 0 0 vdd vdd bit sky130_fd_sc_hd__or4_1
xoutp bit decide 0 0 vdd vdd outp sky130_fd_sc_hd__and2_1

* code patterns 718, 305 and 811, changed while tracking
.param p1_9=1 p1_8=0 p1_7=1 p1_6=1 p1_5=0 p1_4=0 p1_3=1 p1_2=1 p1_1=1 p1_0=0
.param p2_9=0 p2_8=1 p2_7=0 p2_6=0 p2_5=1 p2_4=1 p2_3=0 p2_2=0 p2_1=0 p2_0=1
.param p3_9=1 p3_8=1 p3_7=0 p3_6=0 p3_5=1 p3_4=0 p3_3=1 p3_2=0 p3_1=1 p3_0=1
vp9 pat9 0 pwl(0 {p1_9*vdd} 2100n {p1_9*vdd} 2101n {p2_9*vdd} 3100n {p2_9*vdd} 3101n {p3_9*vdd})
vp8 pat8 0 pwl(0 {p1_8*vdd} 2100n {p1_8*vdd} 2101n {p2_8*vdd} 3100n {p2_8*vdd} 3101n {p3_8*vdd})
vp7 pat7 0 pwl(0 {p1_7*vdd} 2100n {p1_7*vdd} 2101n {p2_7*vdd} 3100n {p2_7*vdd} 3101n {p3_7*vdd})
vp6 pat6 0 pwl(0 {p1_6*vdd} 2100n {p1_6*vdd} 2101n {p2_6*vdd} 3100n {p2_6*vdd} 3101n {p3_6*vdd})
vp5 pat5 0 pwl(0 {p1_5*vdd} 2100n {p1_5*vdd} 2101n {p2_5*vdd} 3100n {p2_5*vdd} 3101n {p3_5*vdd})
vp4 pat4 0 pwl(0 {p1_4*vdd} 2100n {p1_4*vdd} 2101n {p2_4*vdd} 3100n {p2_4*vdd} 3101n {p3_4*vdd})
vp3 pat3 0 pwl(0 {p1_3*vdd} 2100n {p1_3*vdd} 2101n {p2_3*vdd} 3100n {p2_3*vdd} 3101n {p3_3*vdd})
vp2 pat2 0 pwl(0 {p1_2*vdd} 2100n {p1_2*vdd} 2101n {p2_2*vdd} 3100n {p2_2*vdd} 3101n {p3_2*vdd})
vp1 pat1 0 pwl(0 {p1_1*vdd} 2100n {p1_1*vdd} 2101n {p2_1*vdd} 3100n {p2_1*vdd} 3101n {p3_1*vdd})
vp0 pat0 0 pwl(0 {p1_0*vdd} 2100n {p1_0*vdd} 2101n {p2_0*vdd} 3100n {p2_0*vdd} 3101n {p3_0*vdd})

* loads: comparator clock, two sampling switches with wiring, DAC drivers, outputs
xcclk clk_comp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
xctrk1 track 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xctrk2 track 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
ctrkw track 0 20f
cdp8 dp8 0 10f
cdp7 dp7 0 10f
cdp6 dp6 0 10f
cdp5 dp5 0 10f
cdp4 dp4 0 10f
cdp3 dp3 0 10f
cdp2 dp2 0 10f
cdp1 dp1 0 10f
cdp0 dp0 0 10f
cdn8 dn8 0 10f
cdn7 dn7 0 10f
cdn6 dn6 0 10f
cdn5 dn5 0 10f
cdn4 dn4 0 10f
cdn3 dn3 0 10f
cdn2 dn2 0 10f
cdn1 dn1 0 10f
cdn0 dn0 0 10f
cd9 data9 0 10f
cd8 data8 0 10f
cd7 data7 0 10f
cd6 data6 0 10f
cd5 data5 0 10f
cd4 data4 0 10f
cd3 data3 0 10f
cd2 data2 0 10f
cd1 data1 0 10f
cd0 data0 0 10f
ceoc eoc 0 10f

* Keep reltol at 1e-5, because at 1e-3 the logic flip-flops and the track-clock latches flipped
* with no clock edge. Default trtol lets a ready edge fall inside one step and the SAR flops miss it.
* bypass stays off, because it cleared SAR registers between clock edges on the whole converter.
.options reltol=1e-5 trtol=1 klu bypass=0
.tran 1n 3900n

.control
set num_threads=1
save clk rst_n track stop clk_comp ready outp done eoc step8 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 vdd i(vclocks) i(vlogic)
run

let half = mean(v(vdd)) / 2
let t = time
let n = length(t)

* count clk_comp rising edges in each clock period
let high = v(clk_comp) gt half
let edge = high[1,n-1] - high[0,n-2]
let rises = edge gt 0.5
let te = t[1,n-1]
let cycles1 = mean(rises * (te gt 1540n) * (te lt 2540n)) * (n - 1)
let cycles2 = mean(rises * (te gt 2540n) * (te lt 3540n)) * (n - 1)
let cycles3 = mean(rises * (te gt 3540n)) * (n - 1)
let cycles0 = mean(rises * (te lt 1540n)) * (n - 1)
echo "cycles = $&cycles1"
echo "cycles_injected = $&cycles2"
echo "cycles_after_injected = $&cycles3"
echo "cycles_before_first_sample = $&cycles0"

* loop step and DAC settling window over the first conversion
let step_max = 0
let settle_min = 1
let k = 1
while k < 11
  meas tran step when v(clk_comp)=half td=1540n rise=$&k
  let next = k + 1
  meas tran step_end when v(clk_comp)=half td=1540n rise=$&next
  meas tran ready_edge when v(ready)=half td=1540n rise=$&k
  if step_end - step > step_max
    let step_max = step_end - step
  end
  if step_end - ready_edge < settle_min
    let settle_min = step_end - ready_edge
  end
  let k = k + 1
end
let loop_step_ns = step_max * 1e9
let ready_to_clk_comp_ns = settle_min * 1e9
echo "loop_step_ns = $&loop_step_ns"
echo "ready_to_clk_comp_ns = $&ready_to_clk_comp_ns"
meas tran cmp_lead trig v(clk_comp) val=half td=1540n rise=1 targ v(ready) val=half td=1540n rise=1
let clk_comp_to_ready_ns = cmp_lead * 1e9
echo "clk_comp_to_ready_ns = $&clk_comp_to_ready_ns"
meas tran setup_lead trig v(outp) val=half td=1540n rise=1 targ v(ready) val=half td=1540n rise=1
let outp_to_ready_ns = setup_lead * 1e9
echo "outp_to_ready_ns = $&outp_to_ready_ns"

* time left for the DAC once the register has moved a bit; step8 adds one OR gate to the register's delay
meas tran bit_lead trig v(ready) val=half td=1540n rise=1 targ v(step8) val=half td=1540n rise=1
let ready_to_bit_ns = bit_lead * 1e9
let dac_window_ns = ready_to_clk_comp_ns - ready_to_bit_ns
echo "ready_to_bit_ns = $&ready_to_bit_ns"
echo "dac_window_ns = $&dac_window_ns"

* sampling edge
meas tran clk_track trig v(clk) val=half td=1500n fall=1 targ v(track) val=half td=1500n fall=1
meas tran track_first trig v(track) val=half td=1500n fall=1 targ v(clk_comp) val=half td=1500n rise=1
let clk_to_track_ns = clk_track * 1e9
let first_clk_comp_ns = track_first * 1e9
echo "clk_to_track_ns = $&clk_to_track_ns"
echo "first_clk_comp_ns = $&first_clk_comp_ns"

* end of conversion and track phase
meas tran conv_end when v(track)=half td=1540n rise=1
meas tran track_next when v(track)=half td=2540n fall=1
meas tran sample when v(clk)=half td=1500n fall=1
let conversion_ns = (conv_end - sample) * 1e9
let track_phase_ns = (track_next - conv_end) * 1e9
echo "conversion_ns = $&conversion_ns"
echo "track_phase_ns = $&track_phase_ns"
meas tran data_eoc trig v(data9) val=half rise=1 targ v(eoc) val=half rise=1
let data_to_eoc_ns = data_eoc * 1e9
echo "data_to_eoc_ns = $&data_to_eoc_ns"
meas tran eoc_clear trig v(clk) val=half td=2500n fall=1 targ v(eoc) val=half td=2500n fall=1
let clk_to_eoc_fall_ns = eoc_clear * 1e9
echo "clk_to_eoc_fall_ns = $&clk_to_eoc_fall_ns"

* codes read before the next conversion loads
let code1 = 0
let code2 = 0
let code3 = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level1 find v(data$bit) at=2540n
  meas tran level2 find v(data$bit) at=3540n
  meas tran level3 find v(data$bit) at=3890n
  let code1 = 2 * code1 + (level1 gt half)
  let code2 = 2 * code2 + (level2 gt half)
  let code3 = 2 * code3 + (level3 gt half)
end
let code_errors = (code1 ne 718) + (code2 ne 305) + (code3 ne 811)
echo "code_first = $&code1"
echo "code_injected = $&code2"
echo "code_after_injected = $&code3"
echo "code_errors = $&code_errors"

* reset and start
meas tran track_reset max v(track) from=0 to=1040n
meas tran stop_reset min v(stop) from=0 to=1540n
meas tran eoc_reset max v(eoc) from=10n to=95n
meas tran data_reset max v(data9) from=10n to=95n
meas tran start_clk when v(clk)=half td=1000n rise=1
meas tran start_track when v(track)=half rise=1
let clk_to_track_start_ns = (start_track - start_clk) * 1e9
echo "track_max_before_start_v = $&track_reset"
echo "stop_min_before_sample_v = $&stop_reset"
echo "eoc_max_in_reset_v = $&eoc_reset"
echo "data9_max_in_reset_v = $&data_reset"
let track_start_ns = start_track * 1e9
echo "track_start_ns = $&track_start_ns"
echo "clk_to_track_start_ns = $&clk_to_track_start_ns"
let track_high = v(track) gt half
let track_edge = track_high[1,n-1] - track_high[0,n-2]
let track_rises = mean(track_edge gt 0.5) * (n - 1)
echo "track_rises = $&track_rises"

* power over one period
meas tran clocks_current avg i(vclocks) from=1550n to=2550n
meas tran logic_current avg i(vlogic) from=1550n to=2550n
let clocks_power_uw = clocks_current * mean(v(vdd)) * 1e6
let logic_power_uw = logic_current * mean(v(vdd)) * 1e6
echo "clocks_power_uw = $&clocks_power_uw"
echo "logic_power_uw = $&logic_power_uw"
.endc
.end
