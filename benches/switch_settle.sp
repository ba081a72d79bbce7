ht_sample_switch settling, overvoltage and hold droop

* supplies, switches apart from the DAC
Vsw vdd_sw 0 {vdd}
Vvdd vdd 0 {vdd}
Vsrc vref_src 0 {vref}
Rref vref_src vref 10
Cboard vref 0 100n

* full-scale steps: between samples at 250 ns, during tracking at 500 ns, during hold at 750 ns
Vinp_src sinp 0 pwl(0 0 250n 0 251n 1.2 500n 1.2 501n 0 750n 0 751n 1.2)
Vinn_src sinn 0 pwl(0 1.2 250n 1.2 251n 0 500n 0 501n 1.2 750n 1.2 751n 0)
Rinp sinp vinp 100
Rinn sinn vinn 100

* track: charge, track from 20 ns, sample at 200 ns, track 300 to 700 ns, hold to the end
Vtrack track_src 0 pwl(0 0 20n 0 21n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
Rtrack track_src track 50

Xswp vinp top_p track vdd_sw 0 ht_sample_switch
Xswn vinn top_n track vdd_sw 0 ht_sample_switch

* DAC at rest, comparator in reset at trim code 16, and the wire estimate
Vrest rest 0 0
Xdac top_p top_n rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest vref vdd 0 ht_cdac
Vcmp_clock cmp_clock 0 0
Xcmp top_p top_n cmp_clock vdd cmp_clock cmp_clock cmp_clock cmp_clock cmp_outp cmp_outn cmp_ready vdd 0 ht_comparator
Cwire_p top_p 0 10f
Cwire_n top_n 0 10f

.control
set num_threads=1
option method=gear
tran 0.05n 1760n 0 0.5n

* settling error 150 ns into tracking, against the source values
let lsb = 2.344e-3
let diff = v(top_p) - v(top_n)
meas tran diff1 find diff at=450n
meas tran diff2 find diff at=650n
let error1 = abs(diff1 - 1.2) / lsb
let error2 = abs(diff2 + 1.2) / lsb
let settle_err_lsb = max(error1, error2)

* hold droop over 1 us with 1.2 V across each open switch
meas tran p_start find v(top_p) at=760n
meas tran p_end find v(top_p) at=1760n
meas tran n_start find v(top_n) at=760n
meas tran n_end find v(top_n) at=1760n
let hold_droop_uv = 1e6 * max(abs(p_end - p_start), abs(n_end - n_start))

* largest voltage across any terminal pair of any switch device
let vmax_pair = 0
let well_forward = 0
foreach side p n
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - v(xsw{$side}.ctop))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - v(xsw{$side}.gate))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - v(xsw{$side}.pw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - v(track))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - v(xsw{$side}.trackd))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - v(vin{$side}))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.cbot) - v(xsw{$side}.xg))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.ctop) - v(xsw{$side}.gate))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.ctop) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.ctop) - v(xsw{$side}.xg))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gate) - v(xsw{$side}.gmid))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gate) - v(xsw{$side}.pw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gate) - v(top_{$side}))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gate) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gate) - v(vin{$side}))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gate) - v(xsw{$side}.xg))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gmid) - v(xsw{$side}.trackb))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gmid) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.gmid) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.pw) - v(top_{$side}))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.pw) - v(xsw{$side}.trackb))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.pw) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.pw) - v(vin{$side}))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.pw) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.pw) - v(xsw{$side}.xg))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(top_{$side}) - v(vin{$side}))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(track) - v(xsw{$side}.trackb))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(track) - v(xsw{$side}.trackd))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(track) - v(xsw{$side}.trackmid))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(track) - v(xsw{$side}.trackslow))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(track) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(track) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(track) - v(xsw{$side}.xg))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackb) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackb) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackd) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackd) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackd) - v(xsw{$side}.trackmid))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackd) - v(xsw{$side}.trackslow))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackmid) - v(xsw{$side}.trackslow))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackmid) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackslow) - v(vdd_sw))))
  let vmax_pair = max(vmax_pair, vecmax(abs(v(xsw{$side}.trackslow) - 0)))
  let vmax_pair = max(vmax_pair, vecmax(abs(0 - v(xsw{$side}.xg))))
  let forward = vecmax(v(xsw{$side}.pw) - v(top_{$side}))
  if forward > well_forward
    let well_forward = forward
  end
end

* supply energy of both switches from one sampling edge to the next
let psw = -v(vdd_sw) * i(vsw)
meas tran esw integ psw from=200n to=700n
let switch_power_uw = esw * 1e12

echo "settle_err_lsb = $&settle_err_lsb"
echo "vmax_pair = $&vmax_pair"
echo "well_forward_v = $&well_forward"
echo "hold_droop_uv = $&hold_droop_uv"
echo "switch_power_uw = $&switch_power_uw"
.endc
.end
