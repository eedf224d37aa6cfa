int1_core_ac: integrator-1 core alone in its integrating-phase network, differential and common-mode loop gain

vsupply vdd 0 {vdd}

* bias current, virtual-ground level and output common mode from the bench
iib ib1 0 10u
vcmi vcmi_source 0 0.4
rcmi vcmi_source vcmi 1k
vcm vcm_source 0 0.8
rcm vcm_source vcm 100

.include $ROOT/benches/ota1_loop.inc

.end
