ota1_ac: integrator-1 core in its integrating-phase network, differential and common-mode loop gain

vsupply vdd 0 {vdd}
iref vdd ibias 10u
.include $ROOT/benches/bank.inc
xbias ibias ib1 ib2 ib3 0 vcmi vdd 0 bias

.include $ROOT/benches/ota1_loop.inc

.end
