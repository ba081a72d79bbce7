* hydrotrim top level

.subckt hydrotrim vinp vinn clk rst_n trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vref vdd vss

* sampling switches
xswitch_p vinp top_p track vdd vss ht_sample_switch
xswitch_n vinn top_n track vdd vss ht_sample_switch

* capacitor DAC
xdac top_p top_n dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd vss ht_cdac

* comparator
xcomparator top_p top_n clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss
+ ht_comparator

* clocks
xloop stop ready clk_comp vdd vss ht_loop_clock
xtrack clk rst_n clk_comp ready done track stop vdd vss ht_track_clock

* conversion logic
xlogic ready outp track rst_n dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc vdd vss ht_sar_logic

* estimated wire loads
* These stand for the routing between the blocks, which is not drawn yet, so they are plain capacitors
* rather than kit devices. The comparator's extraction holds only the wiring inside its own cell, so the
* runs to its pins stay here.
* Each top plate runs about 150 um of met2 from the array to the switch and the comparator (about 0.07 fF/um).
cwire_top_p top_p vss 10f
cwire_top_n top_n vss 10f
* The logic sits beside the comparator, about 100 um of met1 each.
cwire_ready ready vss 8f
cwire_outp outp vss 8f
cwire_clk_comp clk_comp vss 8f
* track runs to both switches and the logic reset tree, about 300 um.
cwire_track track vss 25f
cwire_stop stop vss 5f
cwire_done done vss 5f
.ends hydrotrim
