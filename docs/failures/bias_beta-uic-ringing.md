# bias_beta: start time of the uic run came out as 0.0001 ns

Seen: in the run with vdd applied at t=0 and every node at 0 (uic), the 90 % crossing of
i(vo) (the osc output's sense source) was found at 1.1e-13 s at every corner.

Cause: in the first time step the supply step drives about 0.25 A through the capacitances
into the output node, so i(vo) passes 90 % at once. After that, the cap_cmim on the osc
client's diode node (the kit's subcircuit puts 55 mohm in series with the capacitor) rings
with trap integration: its current alternates every time step, undamped (0.12 uA peak to peak
at 400 ns at tt, about 0.01 uA with the capacitor removed; up to 60 uA in a development run
that started from .ic). The averages are right (the ramp and uic runs agree to 0.01 %), single
samples are not.

Fix: steady values are averages over 350 to 400 ns; the start time is the last upward 90 %
crossing of the output device's drain current (@n.xdut.xmo1.nsg13_lv_pmos[ids]), which has no
capacitive part and does not ring.
