sequencer_cells: standard-cell sequencer woken from power-down and from a power-on reset at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/sequencer/wake_sequencer_cells.spice
.temp 27
.param vdd=1.8

vsupply vdd 0 {vdd}
vphi1 phi1 0 pulse(0 {vdd} 5n 1n 1n 238n 500n)

* Inputs
* por clears the start and pd falls at 1.1234 us. A second por with pd low starts the power-on wait at
* 3.7 us, pd high at 5.1234 us cancels it, and its release at 5.6234 us wakes the cells at once.
vpor por 0 pwl(0 {vdd} 100n {vdd} 101n 0 3623.4n 0 3624.4n {vdd} 3723.4n {vdd} 3724.4n 0)
vpd pd 0 pwl(0 {vdd} 1123.4n {vdd} 1124.4n 0 5123.4n 0 5124.4n {vdd} 5623.4n {vdd} 5624.4n 0)

xsequencer phi1 pd por bias_en boost_en cmfb_en ready vdd 0 wake_sequencer_cells
cbias bias_en 0 20f
cboost boost_en 0 20f
ccmfb cmfb_en 0 20f
cready ready 0 20f

.control
set num_threads=1
tran 0.2n 8.3u
meas tran bias_at when v(bias_en)=0.9 rise=1
meas tran boost_at when v(boost_en)=0.9 rise=1
meas tran cmfb_at when v(cmfb_en)=0.9 rise=1
meas tran ready_at when v(ready)=0.9 rise=1
meas tran por_cleared_at when v(ready)=0.9 fall=1
meas tran bias_in_wait max v(bias_en) from=3.8u to=5.6u
meas tran ready_again_at when v(ready)=0.9 rise=2
let wake_us = (ready_at - 1.1234u) * 1e6
let rewake_us = (ready_again_at - 5.6234u) * 1e6
let in_order = (bias_at lt boost_at) and (boost_at lt cmfb_at) and (cmfb_at lt ready_at) and (por_cleared_at lt 3.8u) and (bias_in_wait lt 0.1) and (rewake_us lt 2.5)
print bias_at boost_at cmfb_at ready_at wake_us por_cleared_at bias_in_wait rewake_us in_order
.endc
.end
