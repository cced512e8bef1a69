ketlia chain: power-down, release through the sequencer, 5 nA in phase on 100 uA
.include $ROOT/circuit/ketlia.sp
.param t_release = 20.5u t_sleep = 1 i_signal = 5n
.include $ROOT/benches/harness.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outip) v(outin) v(outqp) v(outqn)
tran 20n 500u 0 20n
wrdata chain.txt v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
