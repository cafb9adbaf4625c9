wakeup: power-down release to ready and a settled output, sequencer co-simulated
.include $ROOT/benches/include/wakeup_harness.inc
.end
