# bias_beta: osc output low at slow (PMOS mirror at the edge of triode)

Seen: with 24u/2u PMOS mirror units, the osc output gave 121.7 uA against 127.6 uA on the
other two outputs at slow (.op with the clients' diodes), 4.6 % low.

Cause: osc_core's diode (2u/0.5u, one finger) sits at 0.82 V at slow, leaving 0.32 V across
the output PMOS, whose vdsat was 0.35 V at slow.

Fix: 24u/1u units (vdsat 0.26 V at slow; the same vdsat as 48u/2u with a quarter of the gate
area). The osc output is now 2.4 % below the others at slow, 1.3 % at tt.
