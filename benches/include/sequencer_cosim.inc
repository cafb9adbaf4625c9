* sequencer_cosim: wake_sequencer co-simulated in Icarus, with kit output buffers
* ngspice 45 expands $ROOT in .include paths but not in sim_args, so the model line comes from tools/build_cosim.sh.
.include $ROOT/build/cosim/wake_sequencer_model.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sequencer_cosim phi1 pd por bias_en boost_en cmfb_en ready vdd vss

* Power-on reset at start
* A bench that starts from an operating point skips the supply ramp, and Icarus starts every flop at x.
* A por pulse toward Icarus from 1 to 3 ns stands for the power-on reset. Icarus takes the inputs' first
* values before its processes start, so an input high from the start gives no edge. pd is held low toward
* Icarus for the first picosecond, and the por pulse starts low. With pd high, the first phase-1 edge
* cancels the power-on wait, so a later pd release is not delayed.
bpd_seen pd_seen vss v = time > 1p ? v(pd, vss) : 0
vpor_start por_start vss pwl(0 0 1n 0 1.01n {vdd} 3n {vdd} 3.01n 0)
bpor_seen por_seen vss v = max(v(por, vss), v(por_start, vss))

* Input bridges
* One threshold at vdd/2: a band between in_low and in_high reaches Icarus as x, and 0 to x to 1 counts
* as two rising edges.
abridge_in [%vd(phi1 vss) %vd(pd_seen vss) %vd(por_seen vss)] [phi1_d pd_d por_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Sequencer
asequencer [phi1_d pd_d por_d] [bias_d boost_d cmfb_d ready_d] wake_sequencer_rtl

* Output bridges
abridge_out [bias_d boost_d cmfb_d ready_d] [%vd(bias_a vss) %vd(boost_a vss) %vd(cmfb_a vss) %vd(ready_a vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output buffers
xbias bias_a vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xboost boost_a vss vss vdd vdd boost_en sky130_fd_sc_hd__buf_2
xcmfb cmfb_a vss vss vdd vdd cmfb_en sky130_fd_sc_hd__buf_2
xready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends
